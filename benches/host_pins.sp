* CLOCK AND THRESHOLD PINS
VCLK clksrc 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5/fclk-100p} {1/fclk})
RCLK clksrc clk 50
VTHR3 thr3src 0 {thr3*vdd}
VTHR2 thr2src 0 {thr2*vdd}
VTHR1 thr1src 0 {thr1*vdd}
VTHR0 thr0src 0 {thr0*vdd}
RTHR3 thr3src thr3 1k
RTHR2 thr2src thr2 1k
RTHR1 thr1src thr1 1k
RTHR0 thr0src thr0 1k
