"""fanmash measurement, trim search and modulator model."""
