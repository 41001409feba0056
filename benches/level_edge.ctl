*ng_script
* calibration level and its edge part from four drives
* The deck has .param cycles and up in its control sources, saves v(outp)
* and v(outn), and holds the state after the drive ends.

* run the four levels, each from reset
set failed = 0
foreach cycles 8 16
  foreach up 1 0
    alterparam cycles = $cycles
    alterparam up = $up
    reset
    let hold_start = (80 + 12.5*$cycles)*1e-9
    let from = hold_start + 150e-9
    let to = hold_start + 300e-9
    tran 20p $&to 0 200p
    let state = v(outp) - v(outn)
    let held = 1e3
    meas tran held avg state from=$&from to=$&to
    if abs(held) > 10
      echo "ERROR: held state of $cycles cycles, direction $up, not measured"
      set failed = 1
    end
    set held$cycles$up = $&held
    echo "held $cycles cycles, direction $up: $&held V"
    rusage time
  end
end
if $failed > 0
  quit 1
end

* level, slope per 8 cycles, and the level's edge part
let level8 = ($held81 - $held80)/2
let level16 = ($held161 - $held160)/2
let slope = level16 - level8
if level8 < 0.1 or slope < 0.1
  echo "ERROR: levels out of range (level8 $&level8 V, slope $&slope V)"
  quit 1
end
let edge = 100*(level8/slope - 1)
echo "level8_v = $&level8"
echo "slope_v = $&slope"
echo "edge_pct = $&edge"
