opamp_gain: open-loop DC gain and CMRR of the op-amp into the gate-line load, input common mode 1.1 V
.param vout_set = 2.4

xopamp inp inn out ib en en_b vdda 0 grulla_opamp
xline out 0 cap_cmim w=23.8e-6 l=23.8e-6 m=1
xw_out out 0 cparasitic c=25f

vdda vdda 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
iib ib 0 10u

* common mode and ac drive, differential first
vcm cm 0 dc 1.1 ac 0
vac inp cm dc 0 ac 1

* the servo closes the loop at dc only and holds out at vout_set, the gate-line level at vin = 1.1 V
eservo servo cm out set 1
vset set 0 {vout_set}
rservo servo inn 1g
cservo inn cm 1

.control
set num_threads=1
op
let vout_dc = v(out)
let vid_dc = 1e6*(v(inp) - v(inn))
echo "output $&vout_dc V, input offset $&vid_dc uV"
ac dec 10 1 1g
let gain = db(v(out)/(v(inp) - v(inn)))
meas ac gain_db find gain at=1

* both inputs move together, inn through the servo's capacitor
alter @vac[acmag] = 0
alter @vcm[acmag] = 1
ac dec 10 1 10
let cmrr_db = ac1.gain_db - db(v(out)[0]/v(cm)[0])
print cmrr_db
.endc
.end
