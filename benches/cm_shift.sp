* Tapvane output common-mode shift at 1 Vpp differential output
.param gain=10
.param plot_sweep=0
.csparam plot_sweep={plot_sweep}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref iref 0 10u

* AMPLIFIER
.include $ROOT/benches/amplifier.inc
Vdrainp drainp outp 0
Vdrainn drainn outn 0

* MIXER SOURCE
* The mixer is one differential source split evenly about vcm, with 50 Ohm per side.
Esp srcp vcm srcd 0 0.5
Esn srcn vcm srcd 0 -0.5
Rsp srcp inp 50
Rsn srcn inn 50
Vsd srcd 0 dc 0

.control
set num_threads=1
if (gain <> 5) & (gain <> 10) & (gain <> 20)
  echo "cm_shift: gain $&gain is not one of 5, 10 and 20"
  quit 1
end

* CROSSINGS
* A DC sweep of the loop falls back to gmin stepping at every point, so each
* crossing is found by secant steps between separate operating points
* instead. These vectors are made before the first analysis, so they live in
* the const plot and keep their values across the operating points. A failed
* op still makes a plot, with no node in it, so the deck stops when the
* output cannot be read. The output is held to 10 uV of each crossing, where
* the shift moves by about 10 nV, and the source is kept within +/-0.12 V.
let span = 0.12
let tolerance = 10u
let source = -0.05
let outputs = vector(2)
let index = 0
while index < 2
  alter vsd dc = source
  let points_read = 0
  op
  let points_read = length(v(outp))
  if points_read = 0
    echo "cm_shift: no operating point at $&source V at the source"
    quit 1
  end
  set point = $curplot
  let vout_here = v(outp) - v(outn)
  setplot const
  let outputs[index] = {$point}.vout_here
  destroy $point
  let source = source + 0.1
  let index = index + 1
end
let chord = (outputs[1] - outputs[0])/0.1

* A chord that cannot carry the output to 0.5 V within the span would leave
* the steps dividing by next to nothing.
if abs(chord)*span < 0.5
  echo "cm_shift: output did not reach +/-0.5 V within +/-$&span V at the source"
  quit 1
end

* Each crossing starts from the chord, and its own later steps take the
* secant through its last two points while that keeps the chord's sign and a
* tenth of its size, so a step near a rail cannot throw the source out of
* range.
let operating_points = 2
let last_source = 0
let last_vout = 0
let found = vector(3)
let shifts = vector(3)
let index = 0
foreach target 0.5 0 -0.5
  let slope = chord
  let source = -0.05 + ($target - outputs[0])/chord
  let error = 1
  let steps = 0
  while (abs(error) > tolerance) & (steps < 12) & (abs(source) <= span)
    alter vsd dc = source
    let points_read = 0
    op
    let points_read = length(v(outp))
    if points_read = 0
      echo "cm_shift: no operating point at $&source V at the source"
      quit 1
    end
    set point = $curplot
    let vout_here = v(outp) - v(outn)
    let shift_here = (v(outp) + v(outn))/2 - 0.9
    setplot const
    let reached = {$point}.vout_here
    let found[index] = source
    let shifts[index] = {$point}.shift_here
    destroy $point
    let error = reached - $target
    if (steps > 0) & (abs(source - last_source) > 1u)
      let secant = (reached - last_vout)/(source - last_source)
      if secant/chord > 0.1
        let slope = secant
      end
    end
    let last_source = source
    let last_vout = reached
    let source = source - error/slope
    let steps = steps + 1
    let operating_points = operating_points + 1
  end
  if abs(error) > tolerance
    echo "cm_shift: output did not reach $target V within +/-$&span V at the source"
    quit 1
  end
  let index = index + 1
end

let at_high = found[0]
let at_zero = found[1]
let at_low = found[2]
let shift_high = shifts[0]
let shift_zero = shifts[1]
let shift_low = shifts[2]
print at_high at_zero at_low shift_high shift_zero shift_low
let worst = max(abs(shift_high), max(abs(shift_zero), abs(shift_low)))*1000
let setpoint = shift_zero*1000
echo "shift_mv = $&worst"
echo "setpoint_mv = $&setpoint"
echo "operating_points = $&operating_points"

* PLOT DATA
* Only the datasheet plot asks for the sweep (--at plot_sweep=1), because it
* takes minutes at gmin stepping.
if plot_sweep > 0
  dc Vsd -0.12 0.12 1m
  let vout = v(outp) - v(outn)
  let shift = (v(outp) + v(outn))/2 - 0.9
  set wr_singlescale
  set wr_vecnames
  wrdata cm_shift.dat vout shift
end
.endc
.end
