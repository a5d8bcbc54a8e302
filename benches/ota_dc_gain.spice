OTA DC gain with its switched-capacitor CMFB, from two held differential input levels

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VOTA vota 0 {vdd}
VDDD vddd 0 {vddd}
VCMS vcms 0 0.9
RCM vcms vcm 100

* PHASES
VP1  p1s  0 PULSE(0 {vddd} 1.25n 0.5n 0.5n 94.16n 195.3125n)
VP1B p1bs 0 PULSE({vddd} 0 1.25n 0.5n 0.5n 94.16n 195.3125n)
VP2  p2s  0 PULSE(0 {vddd} 98.91n 0.5n 0.5n 94.16n 195.3125n)
VP2B p2bs 0 PULSE({vddd} 0 98.91n 0.5n 0.5n 94.16n 195.3125n)
RP1  p1s  p1  50
RP1B p1bs p1b 50
RP2  p2s  p2  50
RP2B p2bs p2b 50

* BIAS
.include spice/bias.spice
XBIAS vdda 0 nbias pbias bias

* INPUT
* -2 mV differential until 32 clock periods, then +2 mV. The output stays within 0.1 V of its
* common mode, where the gain is flat.
VIDS vid 0 PWL(0 -2m 6.25u -2m 6.26u 2m)
EINP inps vcms vid 0 0.5
EINN inns vcms vid 0 -0.5
RINP inps inp 100
RINN inns inn 100

* OTA AND CMFB
* The outputs carry the next integrator's sampling capacitors.
XOTA vota 0 inp inn outp outn ctrl nbias ota
XCMFB vota 0 outp outn ctrl vcm pbias p1 p1b p2 p2b cmfb
CLP outp 0 1p
CLN outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(vid) i(vota)
tran 1n 12.5u uic
let vdiff = v(outp) - v(outn)
let outcm_wave = (v(outp) + v(outn)) / 2

* LEVELS
* Each is averaged over the last clock period of its hold, to take out the CMFB ripple.
meas tran vlow avg vdiff from=6.0546875u to=6.25u
meas tran vhigh avg vdiff from=12.3046875u to=12.5u
meas tran inlow avg v(vid) from=6.0546875u to=6.25u
meas tran inhigh avg v(vid) from=12.3046875u to=12.5u
meas tran outcm avg outcm_wave from=12.3046875u to=12.5u
meas tran itail avg i(vota) from=12.3046875u to=12.5u
if abs(inhigh - inlow) < 1e-3
  echo "ERROR: input levels not measured"
  quit 1
end
if vhigh - vlow <= 0
  echo "ERROR: output does not follow the input"
  quit 1
end

let gain = (vhigh - vlow) / (inhigh - inlow)
let dc_gain_db = 20 * log10(gain)
let outcm_v = outcm
let tail_ua = -itail * 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "outcm_v = $&outcm_v"
echo "tail_ua = $&tail_ua"
.endc
.end
