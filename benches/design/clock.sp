* clock receiver from 50 ohm

VDD vdd 0 {vdd}
VCLK clkpin 0 PULSE(0 {vdd} 10n 200p 200p 24.8n 50n)
RCLK clkpin clk 50
CPAD clk 0 1p
Xclkbuf clk clki vdd 0 clkbuf
* receivers of the logic and wiring
CLOAD clki 0 30f

.control
set num_threads=1
save v(vdd) v(clk) v(clki)
tran 5p 200n
let lo = 0.1 * v(vdd)[0]
let hi = 0.9 * v(vdd)[0]
let half = 0.5 * v(vdd)[0]
meas tran rise_ps trig v(clki) val=$&lo rise=2 targ v(clki) val=$&hi rise=2
meas tran fall_ps trig v(clki) val=$&hi fall=2 targ v(clki) val=$&lo fall=2
meas tran pin_rise_ps trig v(clk) val=$&lo rise=2 targ v(clk) val=$&hi rise=2
meas tran delay_ps trig v(clk) val=$&half rise=2 targ v(clki) val=$&half rise=2
meas tran high_ns trig v(clki) val=$&half rise=2 targ v(clki) val=$&half fall=2
let rise = rise_ps * 1e12
let fall = fall_ps * 1e12
let pin = pin_rise_ps * 1e12
let delay = delay_ps * 1e12
let duty = high_ns / 50n * 100
echo "clki_rise_ps = $&rise"
echo "clki_fall_ps = $&fall"
echo "pin_rise_ps = $&pin"
echo "delay_ps = $&delay"
echo "duty_pct = $&duty"
.endc
.end
