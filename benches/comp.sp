nesaf comparator and clock driver
* Differential input (V) at the rising edges of CLK: 0.02 -0.001 0.001 -0.01 0.01 -0.2 0.2 -0.001

.param vcm2 = {vddd - 0.5}
.param vh = {vddd / 2}

* separate supplies for the comparator under test, driver, loads and flip-flop
vdut vdut 0 {vddd}
vdrv vdrv 0 {vddd}
vload vddl 0 {vddd}
vff vff 0 {vddd}

* clock through 50 ohm
vclk clks 0 pulse(0 {vddd} 1n 100p 100p 3.9n 8n)
rclk clks clk 50
xdrv vdrv 0 clk ck ckb nesaf_clkdrv

* inputs from the second stage's output resistance, with a wire estimate
vinp inps 0 pwl(0 {vcm2+0.01} 7n {vcm2+0.01} 7.1n {vcm2-0.0005} 15n {vcm2-0.0005} 15.1n {vcm2+0.0005} 23n {vcm2+0.0005} 23.1n {vcm2-0.005} 31n {vcm2-0.005} 31.1n {vcm2+0.005} 39n {vcm2+0.005} 39.1n {vcm2-0.1} 47n {vcm2-0.1} 47.1n {vcm2+0.1} 55n {vcm2+0.1} 55.1n {vcm2-0.0005})
vinn inns 0 pwl(0 {vcm2-0.01} 7n {vcm2-0.01} 7.1n {vcm2+0.0005} 15n {vcm2+0.0005} 15.1n {vcm2-0.0005} 23n {vcm2-0.0005} 23.1n {vcm2+0.005} 31n {vcm2+0.005} 31.1n {vcm2-0.005} 39n {vcm2-0.005} 39.1n {vcm2+0.1} 47n {vcm2+0.1} 47.1n {vcm2-0.1} 55n {vcm2-0.1} 55.1n {vcm2+0.0005})
rinp inps inp 15k
rinn inns inn 15k
cinp inp 0 5f
cinn inn 0 5f
xdut vdut 0 inp inn ck ckb th nesaf_comp

* TH into a flip-flop D pin clocked on the falling edge; the cell holds TH's wire estimate
vclkff clkffs 0 pulse({vddd} 0 1n 100p 100p 3.9n 8n)
rclkff clkffs clkff 50
xff clkff th 0 0 vff vff qff sky130_fd_sc_hd__dfxtp_1

* the other 62 comparators on the clock lines
* Their inputs are 10 mV apart so that they never sit metastable.
vlps vlps 0 {vcm2 + 0.005}
vlns vlns 0 {vcm2 - 0.005}
rlp vlps vlp 50
rln vlns vln 50
xload2 vddl 0 vlp vln ck ckb thl2 nesaf_comp
xload3 vddl 0 vlp vln ck ckb thl3 nesaf_comp
xload4 vddl 0 vlp vln ck ckb thl4 nesaf_comp
xload5 vddl 0 vlp vln ck ckb thl5 nesaf_comp
xload6 vddl 0 vlp vln ck ckb thl6 nesaf_comp
xload7 vddl 0 vlp vln ck ckb thl7 nesaf_comp
xload8 vddl 0 vlp vln ck ckb thl8 nesaf_comp
xload9 vddl 0 vlp vln ck ckb thl9 nesaf_comp
xload10 vddl 0 vlp vln ck ckb thl10 nesaf_comp
xload11 vddl 0 vlp vln ck ckb thl11 nesaf_comp
xload12 vddl 0 vlp vln ck ckb thl12 nesaf_comp
xload13 vddl 0 vlp vln ck ckb thl13 nesaf_comp
xload14 vddl 0 vlp vln ck ckb thl14 nesaf_comp
xload15 vddl 0 vlp vln ck ckb thl15 nesaf_comp
xload16 vddl 0 vlp vln ck ckb thl16 nesaf_comp
xload17 vddl 0 vlp vln ck ckb thl17 nesaf_comp
xload18 vddl 0 vlp vln ck ckb thl18 nesaf_comp
xload19 vddl 0 vlp vln ck ckb thl19 nesaf_comp
xload20 vddl 0 vlp vln ck ckb thl20 nesaf_comp
xload21 vddl 0 vlp vln ck ckb thl21 nesaf_comp
xload22 vddl 0 vlp vln ck ckb thl22 nesaf_comp
xload23 vddl 0 vlp vln ck ckb thl23 nesaf_comp
xload24 vddl 0 vlp vln ck ckb thl24 nesaf_comp
xload25 vddl 0 vlp vln ck ckb thl25 nesaf_comp
xload26 vddl 0 vlp vln ck ckb thl26 nesaf_comp
xload27 vddl 0 vlp vln ck ckb thl27 nesaf_comp
xload28 vddl 0 vlp vln ck ckb thl28 nesaf_comp
xload29 vddl 0 vlp vln ck ckb thl29 nesaf_comp
xload30 vddl 0 vlp vln ck ckb thl30 nesaf_comp
xload31 vddl 0 vlp vln ck ckb thl31 nesaf_comp
xload32 vddl 0 vlp vln ck ckb thl32 nesaf_comp
xload33 vddl 0 vlp vln ck ckb thl33 nesaf_comp
xload34 vddl 0 vlp vln ck ckb thl34 nesaf_comp
xload35 vddl 0 vlp vln ck ckb thl35 nesaf_comp
xload36 vddl 0 vlp vln ck ckb thl36 nesaf_comp
xload37 vddl 0 vlp vln ck ckb thl37 nesaf_comp
xload38 vddl 0 vlp vln ck ckb thl38 nesaf_comp
xload39 vddl 0 vlp vln ck ckb thl39 nesaf_comp
xload40 vddl 0 vlp vln ck ckb thl40 nesaf_comp
xload41 vddl 0 vlp vln ck ckb thl41 nesaf_comp
xload42 vddl 0 vlp vln ck ckb thl42 nesaf_comp
xload43 vddl 0 vlp vln ck ckb thl43 nesaf_comp
xload44 vddl 0 vlp vln ck ckb thl44 nesaf_comp
xload45 vddl 0 vlp vln ck ckb thl45 nesaf_comp
xload46 vddl 0 vlp vln ck ckb thl46 nesaf_comp
xload47 vddl 0 vlp vln ck ckb thl47 nesaf_comp
xload48 vddl 0 vlp vln ck ckb thl48 nesaf_comp
xload49 vddl 0 vlp vln ck ckb thl49 nesaf_comp
xload50 vddl 0 vlp vln ck ckb thl50 nesaf_comp
xload51 vddl 0 vlp vln ck ckb thl51 nesaf_comp
xload52 vddl 0 vlp vln ck ckb thl52 nesaf_comp
xload53 vddl 0 vlp vln ck ckb thl53 nesaf_comp
xload54 vddl 0 vlp vln ck ckb thl54 nesaf_comp
xload55 vddl 0 vlp vln ck ckb thl55 nesaf_comp
xload56 vddl 0 vlp vln ck ckb thl56 nesaf_comp
xload57 vddl 0 vlp vln ck ckb thl57 nesaf_comp
xload58 vddl 0 vlp vln ck ckb thl58 nesaf_comp
xload59 vddl 0 vlp vln ck ckb thl59 nesaf_comp
xload60 vddl 0 vlp vln ck ckb thl60 nesaf_comp
xload61 vddl 0 vlp vln ck ckb thl61 nesaf_comp
xload62 vddl 0 vlp vln ck ckb thl62 nesaf_comp
xload63 vddl 0 vlp vln ck ckb thl63 nesaf_comp

* kickback, one side and differential
bkick kick 0 v = v(inp) - v(inps) - v(inn) + v(inns)
bkickp kickp 0 v = v(inp) - v(inps)

.save v(ck) v(ckb) v(th) v(inp) v(inn) v(inps) v(inns) v(kick) v(kickp) v(qff) i(vdut) i(vdrv)
.tran 5p 63n

* CK rise to TH, edge by edge
.meas tran td1 trig v(ck) val={vh} td=8n rise=1 targ v(th) val={vh} td=8.3n cross=1
.meas tran td2 trig v(ck) val={vh} td=16n rise=1 targ v(th) val={vh} td=16.3n cross=1
.meas tran td3 trig v(ck) val={vh} td=24n rise=1 targ v(th) val={vh} td=24.3n cross=1
.meas tran td4 trig v(ck) val={vh} td=32n rise=1 targ v(th) val={vh} td=32.3n cross=1
.meas tran td5 trig v(ck) val={vh} td=40n rise=1 targ v(th) val={vh} td=40.3n cross=1
.meas tran td6 trig v(ck) val={vh} td=48n rise=1 targ v(th) val={vh} td=48.3n cross=1
.meas tran td7 trig v(ck) val={vh} td=56n rise=1 targ v(th) val={vh} td=56.3n cross=1
.meas tran td_small_ns param = '1e9 * max(max(td1, td2), td7)'
.meas tran td_10mv_ns param = '1e9 * max(td3, td4)'
.meas tran td_large_ns param = '1e9 * max(td5, td6)'
.meas tran td_ns param = 'max(max(td_small_ns, td_10mv_ns), td_large_ns)'
.meas tran th_hold_ns param = '1e9 * min(min(min(td1, td2), min(td3, td4)), min(min(td5, td6), td7))'

* clock edges at the comparator pins
.meas tran skew_rise trig v(ckb) val={vh} td=8n fall=1 targ v(ck) val={vh} td=8n rise=1
.meas tran skew_fall trig v(ckb) val={vh} td=12n rise=1 targ v(ck) val={vh} td=12n fall=1
.meas tran skew_ps param = '1e12 * max(abs(skew_rise), abs(skew_fall))'
.meas tran ck_rise_ps trig v(ck) val={0.1 * vddd} td=8n rise=1 targ v(ck) val={0.9 * vddd} td=8n rise=1
.meas tran ckb_fall_ps trig v(ckb) val={0.9 * vddd} td=8n fall=1 targ v(ckb) val={0.1 * vddd} td=8n fall=1
.meas tran clk_to_ck trig v(clk) val={vh} td=8n rise=1 targ v(ck) val={vh} td=8n rise=1
.meas tran clk_to_ck_ns param = '1e9 * clk_to_ck'

* energy a cycle over six cycles
.meas tran q_dut integ i(vdut) from=9n to=57n
.meas tran q_drv integ i(vdrv) from=9n to=57n
.meas tran e_fj param = '-1e15 * q_dut * vddd / 6'
.meas tran e_drv_fj param = '-1e15 * q_drv * vddd / 6 / 63'

* kickback while the input is held, cycle 2, and at its rising edge alone
.meas tran kr_min min v(kickp) from=17n to=19n
.meas tran kick_rise_mv param = '-1e3 * kr_min'
.meas tran kp_max max v(kickp) from=17n to=22.9n
.meas tran kp_min min v(kickp) from=17n to=22.9n
.meas tran kd_max max v(kick) from=17n to=22.9n
.meas tran kd_min min v(kick) from=17n to=22.9n
.meas tran kick_mv param = '1e3 * max(kp_max, -kp_min)'
.meas tran kick_diff_mv param = '1e3 * max(kd_max, -kd_min)'

* decisions as the flip-flop took them
.meas tran q1 find v(qff) at=14.5n
.meas tran q2 find v(qff) at=22.5n
.meas tran q3 find v(qff) at=30.5n
.meas tran q4 find v(qff) at=38.5n
.meas tran q5 find v(qff) at=46.5n
.meas tran q6 find v(qff) at=54.5n
.meas tran q7 find v(qff) at=62.5n
.meas tran errors param = 'abs((q1 > vh) - 0) + abs((q2 > vh) - 1) + abs((q3 > vh) - 0) + abs((q4 > vh) - 1) + abs((q5 > vh) - 0) + abs((q6 > vh) - 1) + abs((q7 > vh) - 0)'

.end
