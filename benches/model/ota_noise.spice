OTA noise and unity-gain frequency at an operating point with the output common mode at VCM

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
XBIAS vdda 0 nbias pbias bias

* INPUT
* VIND carries the AC and noise reference, and both inputs sit at VCM through 100 Ohm
VCMS vcms 0 0.9
VIND vind 0 DC 0 AC 1
EINP inps vcms vind 0 0.5
EINN inns vcms vind 0 -0.5
RINP inps inp 100
RINN inns inn 100

.csparam supply = {vdd}

* OTA
* The switched-capacitor CMFB has no operating point of its own, so its control node is set by
* a search below that puts the output common mode on VCM, as the CMFB does in operation. The
* outputs carry the next integrator's sampling capacitors.
XOTA vdda 0 inp inn outp outn ctrl nbias ota
VCTRL ctrl 0 0.9
CLP outp 0 1p
CLN outn 0 1p

.control
set num_threads=1

* COMMON MODE
* A sweep of the control node and the level at which the output common mode crosses VCM
dc vctrl 0 $&supply 1m
let cm = (v(outp) + v(outn)) / 2
meas dc ctrl_v when cm=0.9
echo "ctrl_v = $&ctrl_v"
alter vctrl dc = $&ctrl_v
op
let cm_error_mv = ((v(outp) + v(outn)) / 2 - 0.9) * 1e3
echo "cm_error_mv = $&cm_error_mv"

* GAIN
ac dec 40 1k 2g
let gain = mag(v(outp) - v(outn))
meas ac dc_gain find gain at=1k
meas ac unity_hz when gain=1
echo "dc_gain = $&dc_gain"
echo "unity_hz = $&unity_hz"

* NOISE
noise v(outp, outn) vind dec 20 10 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
