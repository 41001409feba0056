# fanmash VCO merged extraction

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
drc off
gds read $out/fanmash_vco.gds
load fanmash_vco
select top cell
cd $out

# Extract capacitance only
extract no resistance
extract do local
extract all

# Write parallel devices as one with m
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice subcircuit top on
ext2spice -o fanmash_vco_magic.spice
puts "wrote $out/fanmash_vco_magic.spice"
quit -noprompt
