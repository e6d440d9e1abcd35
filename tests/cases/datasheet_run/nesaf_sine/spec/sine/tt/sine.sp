* nesaf sine: datasheet test case
.param period=8n first=16n
vclk clk_s 0 pulse(0 {vddd} {first-50p} 100p 100p {period/2-100p} {period})
.end
