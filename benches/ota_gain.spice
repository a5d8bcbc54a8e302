OTA open-loop gain, transconductance and tail current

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
XBIAS vdda 0 nbias pbias bias

* INPUT RAMP
* Ramp by 0.32 mV per clock period after 2 us of settling, so that 26 dB still reaches 0.6 V.
.param tstart=1.953125u
.param cycles=200
.param tstop={tstart+cycles*195.3125n}
VIDS vid 0 PWL(0 -32m {tstart} -32m {tstop} 32m)
EINP inps vcms vid 0 0.5
EINN inns vcms vid 0 -0.5
RINP inps inp 100
RINN inns inn 100

* OPEN-LOOP OTA
* The outputs carry the next integrator's sampling capacitors.
XOPEN vota 0 inp inn outp outn ctrl_open nbias ota
XOPENCM vota 0 outp outn ctrl_open vcm pbias p1 p1b p2 p2b cmfb
CLP outp 0 1p
CLN outn 0 1p

* OTA WITH HELD OUTPUTS
VHP hps vcms 0
VHN hns vcms 0
RHP hps houtp 100
RHN hns houtn 100
XHELD vdda 0 inp inn houtp houtn ctrl_held nbias ota
XHELDCM vdda 0 houtp houtn ctrl_held vcm pbias p1 p1b p2 p2b cmfb

.control
set num_threads=1
save v(outp) v(outn) v(vid) i(vhp) i(vhn) i(vota) v(nbias) v(pbias) v(xopen.tail) v(ctrl_open)
tran 1n 41.015625u uic
let vdiff = v(outp) - v(outn)
let outcm_wave = (v(outp) + v(outn)) / 2

* SAMPLES AT THE END OF PHASE 1
let n = 200
let vin = vector(n)
let vout = vector(n)
let iout = vector(n)
let k = 0
let ts = 1.953125e-6 + 95e-9
while k < n
  let tk = ts + k * 195.3125e-9
  meas tran sv find v(vid) at=$&tk
  meas tran so find vdiff at=$&tk
  meas tran si find i(vhp) at=$&tk
  meas tran sn find i(vhn) at=$&tk
  let vin[k] = sv
  let vout[k] = so
  let iout[k] = si - sn
  let k = k + 1
end

* INCREMENTAL GAIN
* Central differences over two ramp steps, taken at every sample.
let gain = vector(n)
let k = 1
while k < n - 1
  let gain[k] = (vout[k+1] - vout[k-1]) / (vin[k+1] - vin[k-1])
  let k = k + 1
end

* GAIN AT AN OUTPUT LEVEL
* The sample nearest each level, with linear interpolation of the gain between neighbours.
let levels = vector(7)
let levels[0] = -0.6
let levels[1] = -0.5
let levels[2] = -0.25
let levels[3] = 0
let levels[4] = 0.25
let levels[5] = 0.5
let levels[6] = 0.6
let atlevel = vector(7)
let found = vector(7)
let j = 0
while j < 7
  let found[j] = 0
  let k = 1
  while k < n - 2
    if vout[k] <= levels[j]
      if vout[k+1] > levels[j]
        let frac = (levels[j] - vout[k]) / (vout[k+1] - vout[k])
        let atlevel[j] = gain[k] + frac * (gain[k+1] - gain[k])
        let found[j] = 1
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
if found[0] + found[1] + found[2] + found[3] + found[4] + found[5] + found[6] < 7
  echo "ERROR: output levels not all reached by the ramp"
  quit 1
end

* FLATNESS FROM 0 TO 0.5 V DIFFERENTIAL
let worst = atlevel[3]
let k = 1
while k < n - 1
  if abs(vout[k]) <= 0.5
    if gain[k] < worst
      let worst = gain[k]
    end
  end
  let k = k + 1
end
let gain_flat_pct = 100 * (atlevel[3] - worst) / atlevel[3]

* TRANSCONDUCTANCE PER SIDE
* The held outputs see the whole change of drain current.
let gfound = 0
let k = 1
while k < n - 2
  if iout[k] * iout[k+1] <= 0
    let gm = abs((iout[k+1] - iout[k-1]) / (vin[k+1] - vin[k-1]))
    let gfound = 1
  end
  let k = k + 1
end
if gfound = 0
  echo "ERROR: held-output current has no zero crossing"
  quit 1
end

* TAIL CURRENT
* The open-loop OTA draws only its tail current from its own supply, averaged over one period.
let tz = ts
let k = 0
while k < n - 1
  if vout[k] <= 0
    if vout[k+1] > 0
      let tz = ts + k * 195.3125e-9
    end
  end
  let k = k + 1
end
let tz2 = tz + 195.3125e-9
meas tran itail avg i(vota) from=$&tz to=$&tz2
meas tran outcm avg outcm_wave from=$&tz to=$&tz2
if abs(itail) < 1e-9
  echo "ERROR: tail current not measured"
  quit 1
end

let gain_db = 20 * log10(atlevel[3])
let gain_db_m600 = 20 * log10(atlevel[0])
let gain_db_m500 = 20 * log10(atlevel[1])
let gain_db_m250 = 20 * log10(atlevel[2])
let gain_db_p250 = 20 * log10(atlevel[4])
let gain_db_p500 = 20 * log10(atlevel[5])
let gain_db_p600 = 20 * log10(atlevel[6])
let gm_us = gm * 1e6
let tail_ua = -itail * 1e6
echo "gain_db = $&gain_db"
echo "gain_flat_pct = $&gain_flat_pct"
echo "gm_us = $&gm_us"
echo "tail_ua = $&tail_ua"
echo "outcm_v = $&outcm"
echo "gain_db_m600 = $&gain_db_m600"
echo "gain_db_m500 = $&gain_db_m500"
echo "gain_db_m250 = $&gain_db_m250"
echo "gain_db_p250 = $&gain_db_p250"
echo "gain_db_p500 = $&gain_db_p500"
echo "gain_db_p600 = $&gain_db_p600"
meas tran vnb find v(nbias) at=2u
meas tran vpb find v(pbias) at=2u
meas tran vtail find v(xopen.tail) at=2u
meas tran vctrl find v(ctrl_open) at=2u
meas tran vcmo find v(outp) at=2u
.endc
.end
