Output swing of the amplifier
* The core and the capacitor array, fed through the channel's pin sources,
* with 10 TOhm bench resistors in place of the two feedback networks. The
* pseudo-resistors' conductance rises steeply with the voltage across them,
* so with them in place a stored step of a few hundred millivolts moves the
* lower edge toward 10 Hz; the bench resistors leave that out and show the
* amplifier's own swing. A bench current out of xn holds OUT at VREF plus
* 10 TOhm times the current while xp and xn stay at VREF, as a stored step
* would. At each level an ac run reads the 10 Hz gain, and the post step
* finds where it leaves 1 % of its value at VREF.
.include pins.inc
.param level=0.6

* amplifier, awake, loaded as in the channel
vpd pd_source 0 0
vpdb pdb 0 {vdd}
xcapacitors inp inn xp xn out vref capacitor_array
xcore xp xn out out vref vpr vpn vbp ibias pd_source pdb vdda 0 core
cload out 0 5p

* bench feedback resistors and the current that sets OUT's level
rbench_p xp vref 10T
rbench_n xn out 10T
ilevel xn 0 dc {(level - 0.6) / 10T}

* differential ac of 1 V at the electrodes
vinp inp_source 0 dc 0.6 ac 0.5
vinn inn_source 0 dc 0.6 ac 0.5 180

.control
* Each analysis makes a plot of its own, so the loop's vectors live in the
* constant plot and each level's operating point is kept in variables.
op
let top = v(vdda) - 0.025
set top_value = "$&top"
setplot const
let top = $top_value
let target = 0.05
echo "level gain vdda vref" > output_swing.dat
while target < top
  alterparam level = $&target
  reset
  op
  let out_dc = v(out)
  let supply = v(vdda)
  let reference = v(vref)
  set out_value = "$&out_dc"
  set supply_value = "$&supply"
  set reference_value = "$&reference"
  ac lin 1 10 10
  let gain = mag(v(out))
  echo "$out_value $&gain $supply_value $reference_value" >> output_swing.dat
  setplot const
  let target = target + 0.025
end
.endc
.end
