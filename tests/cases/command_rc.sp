* RC clock through 50 ohm, the shape of a command bench's deck for its run tests
vclk clk_s 0 pulse(0 1.8 1n 100p 100p 3.9n 8n)
rclk clk_s clk 50
cclk clk 0 10f
.control
save clk
tran 10p 20n
settype notype clk
write command_rc.raw clk
.endc
.end
