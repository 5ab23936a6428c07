* Logic pins of the small-signal benches: detector and latch off, code forced
* by the parameter code, every pin through 1 kohm

vhigh high 0 {vdd}
rrst high rst_n 1k
rclk clk 0 1k
rclock_en clock_en 0 1k
rdet det_en 0 1k
rtrack_a track_a 0 1k
rtrack_b track_b 0 1k
rreset_a reset_a 0 1k
rreset_b reset_b 0 1k
rstrobe strobe_en 0 1k

.param code=0
vcode3 code3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
