* Tapvane gain from the pins at each gain setting, and the steps between them
.param gain=10

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref iref 0 10u

.include $ROOT/benches/amplifier.inc
Vbreakp drainp outp 0
Vbreakn drainn outn 0

* MIXER SOURCE
Vsp srcp vcm dc 0 ac 0.5
Vsn srcn vcm dc 0 ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50

.control
set num_threads=1

* One sample keeps its mismatch across alterparam and reset, so the three
* gains below come from the same resistors and switches.
alterparam gain=5
reset
ac lin 1 10k 10k
let at_pins = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
alterparam gain=10
reset
ac lin 1 10k 10k
let at_pins = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
alterparam gain=20
reset
ac lin 1 10k 10k
let at_pins = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
let at5 = ac1.at_pins
let at10 = ac2.at_pins
let at20 = ac3.at_pins
let gain5 = mean(at5)
let gain10 = mean(at10)
let gain20 = mean(at20)

* A gain far from its setting means the switches did not select it. An
* empty value makes every comparison false, so the check is passed only by
* setting a flag.
let selected = 0
if abs(gain5/5 - 1) <= 0.1 and abs(gain10/10 - 1) <= 0.1 and abs(gain20/20 - 1) <= 0.1
  let selected = 1
end
if selected = 0
  echo "gain_steps: the gains $&gain5, $&gain10 and $&gain20 are not within 10% of 5, 10 and 20"
  quit 1
end

let error5_db = 20*log10(gain5/5)
let error10_db = 20*log10(gain10/10)
let error20_db = 20*log10(gain20/20)
let step_low_db = 20*log10(gain10/gain5)
let step_high_db = 20*log10(gain20/gain10)
echo "gain5 = $&gain5"
echo "gain10 = $&gain10"
echo "gain20 = $&gain20"
echo "error5_db = $&error5_db"
echo "error10_db = $&error10_db"
echo "error20_db = $&error20_db"
echo "step_low_db = $&step_low_db"
echo "step_high_db = $&step_high_db"
.endc
.end
