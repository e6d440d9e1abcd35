* nesaf first array with its ladder and bias cell at mid-scale, shared by the array's own benches
* the ladder and the bias cell are schematics; signoff supplies the array
.include ../build/netlist/nesaf_ladder.spice
.include ../build/netlist/nesaf_bias.spice

* supplies
vvdd1 vdd1 0 {vdd}
vvdd2 vdd2 0 {vdd}

* references and bias through 50 ohm
vvrt vrt_s 0 1.47344
rrt vrt_s vrt 50
vvrb vrb_s 0 0.92656
rrb vrb_s vrb 50
vibias ib_s 0 {vdd}
iibias ib_s ib_n 100u
rib ib_n ibias 50

* differential input about mid-scale
vd vd 0 {vdset}
binp inp_s 0 v={vcm}+v(vd)/2
rinp inp_s vinp 50
binn inn_s 0 v={vcm}-v(vd)/2
rinn inn_s vinn 50

xladder vrt vrb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ tap64 tap65 tap66 tap67 tap68 tap69 nesaf_ladder
xbias vdd1 vdd2 0 ibias vrb nb1 nb2 nbc voc1 vcm2 rs rs nesaf_bias
xarray vdd1 0 vinp vinn nb1 vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61
+ tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 vrt o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p
+ o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ o17p o17n o18p o18n o19p o19n o20p o20n o21p o21n o22p o22n o23p o23n o24p o24n o25p o25n o26p
+ o26n o27p o27n o28p o28n o29p o29n o30p o30n o31p o31n o32p o32n o33p o33n o34p o34n o35p o35n
+ o36p o36n o37p o37n o38p o38n o39p o39n o40p o40n o41p o41n o42p o42n o43p o43n o44p o44n o45p
+ o45n o46p o46n o47p o47n o48p o48n o49p o49n o50p o50n o51p o51n o52p o52n o53p o53n o54p o54n
+ o55p o55n o56p o56n o57p o57n o58p o58n o59p o59n o60p o60n o61p o61n o62p o62n o63p o63n
+ nesaf_pre1_array
