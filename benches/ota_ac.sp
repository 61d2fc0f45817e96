* OTA open-loop gain and power, written by ticas bench ota_ac from design/ota.toml
.param vicm=0.3 ibias_a=2e-05 load=2.364e-12
Vdd supply 0 {vdd}
* Xota: DC loop closed through 1e+12 ohm, AC loop open
Vcm vcm 0 0.81
Ibias supply ibias {ibias_a}
Vicm icm 0 {vicm}
Ediff diff 0 outp outn 1
Rdc diff dc 1e+12
Cdc dc 0 1
Voffset offset 0 0
Vstim stim 0 0 ac 1
Einp inp icm vol='-0.5*v(dc)+0.5*v(stim)+v(offset)'
Einn inn icm vol='0.5*v(dc)-0.5*v(stim)'
Xota inp inn outp outn vcm ibias supply 0 ota
Cloadp outp 0 {load}
Cloadn outn 0 {load}
.control
op
let power_mw = -i(vdd)*v(supply)*1000
print power_mw
ac dec 20 10 10g
let gain = abs(v(outp) - v(outn))
let signed_gain = real((v(outp) - v(outn))/v(stim))
meas ac gain_vv find signed_gain at=100
meas ac ugf_hz when gain=1 fall=1
let phase = 180/pi*cph(v(outp) - v(outn))
meas ac phase_deg find phase when gain=1 fall=1
let ugf_mhz = ugf_hz/1e6
let phase_margin_deg = 180 + phase_deg
print ugf_mhz phase_margin_deg
.endc
.end
