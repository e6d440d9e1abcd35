* nesaf ramp: datasheet test case
.param period=8n first=16n vcm=1.2
vinp inp_s 0 pwl(0 0.95 16n 0.95 48n 1.45)
vinn inn_s 0 pwl(0 1.45 16n 1.45 48n 0.95)
vclk clk_s 0 pulse(0 {vddd} {first-50p} 100p 100p {period/2-100p} {period})
.end
