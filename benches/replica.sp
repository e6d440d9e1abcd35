* nesaf bias loops: phase margin by double injection and supply-ramp start-up
.include ../spice/nesaf_pre1_array.spice

* supplies ramp from 0 in 1 us for the start-up run
vdd1 VDD1 0 dc {vdd} pwl(0 0 1u {vdd})
vdd2 VDD2 0 dc {vdd} pwl(0 0 1u {vdd})

* references and bias through 50 ohm
vrt vrt_source 0 dc 1.47344 pwl(0 0 1u 1.47344)
rrt vrt_source VRT 50
vrb vrb_source 0 dc 0.92656 pwl(0 0 1u 0.92656)
rrb vrb_source VRB 50
ibias 0 ibias_source dc 100u pwl(0 0 1u 100u)
rbias ibias_source IBIAS 50

* input at mid-scale
vinp inp_source 0 dc 1.2 pwl(0 0 1u 1.2)
rinp inp_source VINP 50
vinn inn_source 0 dc 1.2 pwl(0 0 1u 1.2)
rinn inn_source VINN 50

* loop probes: series voltage and shunt current injection at each OTA's sensing gate
vprobe1 FS RS dc 0 ac 0
iprobe1 0 FS dc 0 ac 0
vprobe2 FB RO dc 0 ac 0
iprobe2 0 FB dc 0 ac 0

xbias VDD1 VDD2 0 IBIAS VRB NB1 NB2 NBC VOC1 VCM2 RS FS nesaf_bias
xreplica VDD2 0 VOC1 VOC1 NB2 PB2 RO RO nesaf_pre2
xcmbias VDD2 0 VCM2 NBC PB2 FB nesaf_cmbias
xladder VRT VRB 0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47
+ TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63
+ TAP64 TAP65 TAP66 TAP67 TAP68 TAP69 nesaf_ladder
xpre1 VDD1 0 VINP VINN NB1 VRB TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
+ TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29
+ TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45
+ TAP46 TAP47 TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61
+ TAP62 TAP63 TAP64 TAP65 TAP66 TAP67 TAP68 TAP69 VRT O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N O6P
+ O6N O7P O7N O8P O8N O9P O9N O10P O10N O11P O11N O12P O12N O13P O13N O14P O14N O15P O15N O16P O16N
+ O17P O17N O18P O18N O19P O19N O20P O20N O21P O21N O22P O22N O23P O23N O24P O24N O25P O25N O26P
+ O26N O27P O27N O28P O28N O29P O29N O30P O30N O31P O31N O32P O32N O33P O33N O34P O34N O35P O35N
+ O36P O36N O37P O37N O38P O38N O39P O39N O40P O40N O41P O41N O42P O42N O43P O43N O44P O44N O45P
+ O45N O46P O46N O47P O47N O48P O48N O49P O49N O50P O50N O51P O51N O52P O52N O53P O53N O54P O54N
+ O55P O55N O56P O56N O57P O57N O58P O58N O59P O59N O60P O60N O61P O61N O62P O62N O63P O63N
+ nesaf_pre1_array

* second stages and the row's two dummies: with the replica's, 132 pfet gates load PB2
xdummy_low VDD2 0 VOC1 VOC1 NB2 PB2 DUMMY_LOW_P DUMMY_LOW_N nesaf_pre2
xdummy_high VDD2 0 VOC1 VOC1 NB2 PB2 DUMMY_HIGH_P DUMMY_HIGH_N nesaf_pre2
xpre2_1 VDD2 0 O1P O1N NB2 PB2 Q1P Q1N nesaf_pre2
xpre2_2 VDD2 0 O2P O2N NB2 PB2 Q2P Q2N nesaf_pre2
xpre2_3 VDD2 0 O3P O3N NB2 PB2 Q3P Q3N nesaf_pre2
xpre2_4 VDD2 0 O4P O4N NB2 PB2 Q4P Q4N nesaf_pre2
xpre2_5 VDD2 0 O5P O5N NB2 PB2 Q5P Q5N nesaf_pre2
xpre2_6 VDD2 0 O6P O6N NB2 PB2 Q6P Q6N nesaf_pre2
xpre2_7 VDD2 0 O7P O7N NB2 PB2 Q7P Q7N nesaf_pre2
xpre2_8 VDD2 0 O8P O8N NB2 PB2 Q8P Q8N nesaf_pre2
xpre2_9 VDD2 0 O9P O9N NB2 PB2 Q9P Q9N nesaf_pre2
xpre2_10 VDD2 0 O10P O10N NB2 PB2 Q10P Q10N nesaf_pre2
xpre2_11 VDD2 0 O11P O11N NB2 PB2 Q11P Q11N nesaf_pre2
xpre2_12 VDD2 0 O12P O12N NB2 PB2 Q12P Q12N nesaf_pre2
xpre2_13 VDD2 0 O13P O13N NB2 PB2 Q13P Q13N nesaf_pre2
xpre2_14 VDD2 0 O14P O14N NB2 PB2 Q14P Q14N nesaf_pre2
xpre2_15 VDD2 0 O15P O15N NB2 PB2 Q15P Q15N nesaf_pre2
xpre2_16 VDD2 0 O16P O16N NB2 PB2 Q16P Q16N nesaf_pre2
xpre2_17 VDD2 0 O17P O17N NB2 PB2 Q17P Q17N nesaf_pre2
xpre2_18 VDD2 0 O18P O18N NB2 PB2 Q18P Q18N nesaf_pre2
xpre2_19 VDD2 0 O19P O19N NB2 PB2 Q19P Q19N nesaf_pre2
xpre2_20 VDD2 0 O20P O20N NB2 PB2 Q20P Q20N nesaf_pre2
xpre2_21 VDD2 0 O21P O21N NB2 PB2 Q21P Q21N nesaf_pre2
xpre2_22 VDD2 0 O22P O22N NB2 PB2 Q22P Q22N nesaf_pre2
xpre2_23 VDD2 0 O23P O23N NB2 PB2 Q23P Q23N nesaf_pre2
xpre2_24 VDD2 0 O24P O24N NB2 PB2 Q24P Q24N nesaf_pre2
xpre2_25 VDD2 0 O25P O25N NB2 PB2 Q25P Q25N nesaf_pre2
xpre2_26 VDD2 0 O26P O26N NB2 PB2 Q26P Q26N nesaf_pre2
xpre2_27 VDD2 0 O27P O27N NB2 PB2 Q27P Q27N nesaf_pre2
xpre2_28 VDD2 0 O28P O28N NB2 PB2 Q28P Q28N nesaf_pre2
xpre2_29 VDD2 0 O29P O29N NB2 PB2 Q29P Q29N nesaf_pre2
xpre2_30 VDD2 0 O30P O30N NB2 PB2 Q30P Q30N nesaf_pre2
xpre2_31 VDD2 0 O31P O31N NB2 PB2 Q31P Q31N nesaf_pre2
xpre2_32 VDD2 0 O32P O32N NB2 PB2 Q32P Q32N nesaf_pre2
xpre2_33 VDD2 0 O33P O33N NB2 PB2 Q33P Q33N nesaf_pre2
xpre2_34 VDD2 0 O34P O34N NB2 PB2 Q34P Q34N nesaf_pre2
xpre2_35 VDD2 0 O35P O35N NB2 PB2 Q35P Q35N nesaf_pre2
xpre2_36 VDD2 0 O36P O36N NB2 PB2 Q36P Q36N nesaf_pre2
xpre2_37 VDD2 0 O37P O37N NB2 PB2 Q37P Q37N nesaf_pre2
xpre2_38 VDD2 0 O38P O38N NB2 PB2 Q38P Q38N nesaf_pre2
xpre2_39 VDD2 0 O39P O39N NB2 PB2 Q39P Q39N nesaf_pre2
xpre2_40 VDD2 0 O40P O40N NB2 PB2 Q40P Q40N nesaf_pre2
xpre2_41 VDD2 0 O41P O41N NB2 PB2 Q41P Q41N nesaf_pre2
xpre2_42 VDD2 0 O42P O42N NB2 PB2 Q42P Q42N nesaf_pre2
xpre2_43 VDD2 0 O43P O43N NB2 PB2 Q43P Q43N nesaf_pre2
xpre2_44 VDD2 0 O44P O44N NB2 PB2 Q44P Q44N nesaf_pre2
xpre2_45 VDD2 0 O45P O45N NB2 PB2 Q45P Q45N nesaf_pre2
xpre2_46 VDD2 0 O46P O46N NB2 PB2 Q46P Q46N nesaf_pre2
xpre2_47 VDD2 0 O47P O47N NB2 PB2 Q47P Q47N nesaf_pre2
xpre2_48 VDD2 0 O48P O48N NB2 PB2 Q48P Q48N nesaf_pre2
xpre2_49 VDD2 0 O49P O49N NB2 PB2 Q49P Q49N nesaf_pre2
xpre2_50 VDD2 0 O50P O50N NB2 PB2 Q50P Q50N nesaf_pre2
xpre2_51 VDD2 0 O51P O51N NB2 PB2 Q51P Q51N nesaf_pre2
xpre2_52 VDD2 0 O52P O52N NB2 PB2 Q52P Q52N nesaf_pre2
xpre2_53 VDD2 0 O53P O53N NB2 PB2 Q53P Q53N nesaf_pre2
xpre2_54 VDD2 0 O54P O54N NB2 PB2 Q54P Q54N nesaf_pre2
xpre2_55 VDD2 0 O55P O55N NB2 PB2 Q55P Q55N nesaf_pre2
xpre2_56 VDD2 0 O56P O56N NB2 PB2 Q56P Q56N nesaf_pre2
xpre2_57 VDD2 0 O57P O57N NB2 PB2 Q57P Q57N nesaf_pre2
xpre2_58 VDD2 0 O58P O58N NB2 PB2 Q58P Q58N nesaf_pre2
xpre2_59 VDD2 0 O59P O59N NB2 PB2 Q59P Q59N nesaf_pre2
xpre2_60 VDD2 0 O60P O60N NB2 PB2 Q60P Q60N nesaf_pre2
xpre2_61 VDD2 0 O61P O61N NB2 PB2 Q61P Q61N nesaf_pre2
xpre2_62 VDD2 0 O62P O62N NB2 PB2 Q62P Q62N nesaf_pre2
xpre2_63 VDD2 0 O63P O63N NB2 PB2 Q63P Q63N nesaf_pre2

.control
save v(RS) v(FS) v(RO) v(FB) i(vprobe1) i(vprobe2) v(NB1) v(PB2)

* V/R loop: voltage then current injection
op
alter @vprobe1[acmag] = 1
ac dec 20 1e3 10e9
set voltage_plot = $curplot
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 20 1e3 10e9
alter @iprobe1[acmag] = 0
let tv = -{$voltage_plot}.v(RS) / {$voltage_plot}.v(FS)
let ti = i(vprobe1) / (1 - i(vprobe1))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopdeg = 180 * cph(loop) / pi
meas ac ugf1 when loopdb=0 fall=1
meas ac phase1 find loopdeg when loopdb=0 fall=1
meas ac dc_gain1_db find loopdb at=1e3
* results go into variables, because plot numbers shift when an analysis needs gmin stepping
let value = 180 + phase1
set pm1_deg = "$&value"
let value = ugf1 / 1e6
set ugf1_mhz = "$&value"
set loop1_db = "$&dc_gain1_db"

* replica common-mode loop
alter @vprobe2[acmag] = 1
ac dec 20 1e3 10e9
set voltage_plot = $curplot
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 20 1e3 10e9
alter @iprobe2[acmag] = 0
let tv = -{$voltage_plot}.v(RO) / {$voltage_plot}.v(FB)
let ti = i(vprobe2) / (1 - i(vprobe2))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopdeg = 180 * cph(loop) / pi
meas ac ugf2 when loopdb=0 fall=1
meas ac phase2 find loopdeg when loopdb=0 fall=1
meas ac dc_gain2_db find loopdb at=1e3
let value = 180 + phase2
set pm2_deg = "$&value"
let value = ugf2 / 1e6
set ugf2_mhz = "$&value"
set loop2_db = "$&dc_gain2_db"

* start-up from a supply ramp
tran 2n 6u
meas tran nb1_final find v(NB1) at=6u
meas tran pb2_final find v(PB2) at=6u
let nb1_error = abs(v(NB1) / nb1_final - 1)
let pb2_error = abs(v(PB2) / pb2_final - 1)
meas tran nb1_settle when nb1_error=0.01 cross=last
meas tran pb2_settle when pb2_error=0.01 cross=last
meas tran nb1_late max nb1_error from=5u to=6u
meas tran pb2_late max pb2_error from=5u to=6u
if nb1_late gt 0.005 or pb2_late gt 0.005
  echo "start-up: NB1 or PB2 still moving at 5 to 6 us"
  let start_ns = not_settled
end
let start_ns = ((nb1_settle) + (pb2_settle) + abs((nb1_settle) - (pb2_settle))) / 2 * 1e9
let pm1_deg = $pm1_deg
let pm2_deg = $pm2_deg
let pm_deg = ((pm1_deg) + (pm2_deg) - abs((pm1_deg) - (pm2_deg))) / 2
let ugf1_mhz = $ugf1_mhz
let ugf2_mhz = $ugf2_mhz
let loop1_db = $loop1_db
let loop2_db = $loop2_db
print pm1_deg pm2_deg pm_deg ugf1_mhz ugf2_mhz loop1_db loop2_db start_ns
.endc
.end
