* nesaf model block run: the preamplifier chain under a sine near Nyquist
* The script in front of this deck sets vpeak, fin, phase and stop_time.
.options klu

* supplies
vdd1 VDD1 0 {vdd}
vdd2 VDD2 0 {vdd}
vddd VDDD 0 {vddd}

* references and bias through 50 ohm
vrt vrt_source 0 1.47344
rrt vrt_source VRT 50
vrb vrb_source 0 0.92656
rrb vrb_source VRB 50
ibias 0 ibias_source 100u
rbias ibias_source IBIAS 50

* the sine of the sine bench, each side half the differential peak, through 50 ohm
vinp inp_source 0 sin(1.2 {vpeak / 2} {fin} 0 0 {phase})
rinp inp_source VINP 50
vinn inn_source 0 sin(1.2 {-vpeak / 2} {fin} 0 0 {phase})
rinn inn_source VINN 50

* the chain as nesaf_core connects it, with comparator input stages in reset as loads
xladder VRT VRB 0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47
+ TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63
+ TAP64 TAP65 TAP66 TAP67 TAP68 TAP69 nesaf_ladder
xbias VDD1 VDD2 0 IBIAS VRB NB1 NB2 NBC VOC1 VCM2 RS RS nesaf_bias
xreplica VDD2 0 VOC1 VOC1 NB2 PB2 RO RO nesaf_pre2
xcmbias VDD2 0 VCM2 NBC PB2 RO nesaf_cmbias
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
xinput_1 VDDD 0 Q1P Q1N comparator_input
xinput_2 VDDD 0 Q2P Q2N comparator_input
xinput_3 VDDD 0 Q3P Q3N comparator_input
xinput_4 VDDD 0 Q4P Q4N comparator_input
xinput_5 VDDD 0 Q5P Q5N comparator_input
xinput_6 VDDD 0 Q6P Q6N comparator_input
xinput_7 VDDD 0 Q7P Q7N comparator_input
xinput_8 VDDD 0 Q8P Q8N comparator_input
xinput_9 VDDD 0 Q9P Q9N comparator_input
xinput_10 VDDD 0 Q10P Q10N comparator_input
xinput_11 VDDD 0 Q11P Q11N comparator_input
xinput_12 VDDD 0 Q12P Q12N comparator_input
xinput_13 VDDD 0 Q13P Q13N comparator_input
xinput_14 VDDD 0 Q14P Q14N comparator_input
xinput_15 VDDD 0 Q15P Q15N comparator_input
xinput_16 VDDD 0 Q16P Q16N comparator_input
xinput_17 VDDD 0 Q17P Q17N comparator_input
xinput_18 VDDD 0 Q18P Q18N comparator_input
xinput_19 VDDD 0 Q19P Q19N comparator_input
xinput_20 VDDD 0 Q20P Q20N comparator_input
xinput_21 VDDD 0 Q21P Q21N comparator_input
xinput_22 VDDD 0 Q22P Q22N comparator_input
xinput_23 VDDD 0 Q23P Q23N comparator_input
xinput_24 VDDD 0 Q24P Q24N comparator_input
xinput_25 VDDD 0 Q25P Q25N comparator_input
xinput_26 VDDD 0 Q26P Q26N comparator_input
xinput_27 VDDD 0 Q27P Q27N comparator_input
xinput_28 VDDD 0 Q28P Q28N comparator_input
xinput_29 VDDD 0 Q29P Q29N comparator_input
xinput_30 VDDD 0 Q30P Q30N comparator_input
xinput_31 VDDD 0 Q31P Q31N comparator_input
xinput_32 VDDD 0 Q32P Q32N comparator_input
xinput_33 VDDD 0 Q33P Q33N comparator_input
xinput_34 VDDD 0 Q34P Q34N comparator_input
xinput_35 VDDD 0 Q35P Q35N comparator_input
xinput_36 VDDD 0 Q36P Q36N comparator_input
xinput_37 VDDD 0 Q37P Q37N comparator_input
xinput_38 VDDD 0 Q38P Q38N comparator_input
xinput_39 VDDD 0 Q39P Q39N comparator_input
xinput_40 VDDD 0 Q40P Q40N comparator_input
xinput_41 VDDD 0 Q41P Q41N comparator_input
xinput_42 VDDD 0 Q42P Q42N comparator_input
xinput_43 VDDD 0 Q43P Q43N comparator_input
xinput_44 VDDD 0 Q44P Q44N comparator_input
xinput_45 VDDD 0 Q45P Q45N comparator_input
xinput_46 VDDD 0 Q46P Q46N comparator_input
xinput_47 VDDD 0 Q47P Q47N comparator_input
xinput_48 VDDD 0 Q48P Q48N comparator_input
xinput_49 VDDD 0 Q49P Q49N comparator_input
xinput_50 VDDD 0 Q50P Q50N comparator_input
xinput_51 VDDD 0 Q51P Q51N comparator_input
xinput_52 VDDD 0 Q52P Q52N comparator_input
xinput_53 VDDD 0 Q53P Q53N comparator_input
xinput_54 VDDD 0 Q54P Q54N comparator_input
xinput_55 VDDD 0 Q55P Q55N comparator_input
xinput_56 VDDD 0 Q56P Q56N comparator_input
xinput_57 VDDD 0 Q57P Q57N comparator_input
xinput_58 VDDD 0 Q58P Q58N comparator_input
xinput_59 VDDD 0 Q59P Q59N comparator_input
xinput_60 VDDD 0 Q60P Q60N comparator_input
xinput_61 VDDD 0 Q61P Q61N comparator_input
xinput_62 VDDD 0 Q62P Q62N comparator_input
xinput_63 VDDD 0 Q63P Q63N comparator_input

* nesaf_comp's input pair, tail, precharge and flip devices with CK low; keep equal to the
* comparator and to the chain bench
.subckt comparator_input VDDD VSS INP INN
xm1 fp INP ts VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm2 fn INN ts VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm3 ts VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm4 fp VSS VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm5 fn VSS VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm6 VSS fp VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm7 VSS fn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* the comparator's estimated input wiring
c2 INP VSS 4f
c3 INN VSS 4f
.ends comparator_input

.csparam stop_time = {stop_time}

.control
save Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N Q5P Q5N Q6P Q6N Q7P Q7N Q8P Q8N Q9P Q9N Q10P Q10N Q11P Q11N
+ Q12P Q12N Q13P Q13N Q14P Q14N Q15P Q15N Q16P Q16N Q17P Q17N Q18P Q18N Q19P Q19N Q20P Q20N Q21P
+ Q21N Q22P Q22N Q23P Q23N Q24P Q24N Q25P Q25N Q26P Q26N Q27P Q27N Q28P Q28N Q29P Q29N Q30P Q30N
+ Q31P Q31N Q32P Q32N Q33P Q33N Q34P Q34N Q35P Q35N Q36P Q36N Q37P Q37N Q38P Q38N Q39P Q39N Q40P
+ Q40N Q41P Q41N Q42P Q42N Q43P Q43N Q44P Q44N Q45P Q45N Q46P Q46N Q47P Q47N Q48P Q48N Q49P Q49N
+ Q50P Q50N Q51P Q51N Q52P Q52N Q53P Q53N Q54P Q54N Q55P Q55N Q56P Q56N Q57P Q57N Q58P Q58N Q59P
+ Q59N Q60P Q60N Q61P Q61N Q62P Q62N Q63P Q63N inp_source inn_source
* Against a 10 ps step bound, 40 ps moved no dynamic term by more than 0.4 ps at tt (0.08 mV at
* the sine's steepest slope), in 0.4 of the time.
tran 5p $&stop_time 0 40p
write chain_sine.raw
.endc
.end
