* A deck that ngspice can't run: it instantiates a subcircuit that nothing defines
vclk clk_s 0 pulse(0 1.8 1n 100p 100p 3.9n 8n)
xmissing clk_s clk nesaf_nothing
.control
tran 10p 20n
write command_rc.raw v(clk)
.endc
.end
