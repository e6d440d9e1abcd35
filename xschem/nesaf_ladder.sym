v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 1440 60 1440 {}
L 4 -60 -20 -60 1440 {}
L 4 60 -20 60 1440 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VRT dir=inout}
L 7 -80 0 -60 0 {}
T {VRT} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VRB dir=inout}
L 7 -80 20 -60 20 {}
T {VRB} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 7 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TAP1 dir=inout}
L 7 -80 60 -60 60 {}
T {TAP1} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=TAP2 dir=inout}
L 7 -80 80 -60 80 {}
T {TAP2} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=TAP3 dir=inout}
L 7 -80 100 -60 100 {}
T {TAP3} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=TAP4 dir=inout}
L 7 -80 120 -60 120 {}
T {TAP4} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=TAP5 dir=inout}
L 7 -80 140 -60 140 {}
T {TAP5} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=TAP6 dir=inout}
L 7 -80 160 -60 160 {}
T {TAP6} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=TAP7 dir=inout}
L 7 -80 180 -60 180 {}
T {TAP7} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=TAP8 dir=inout}
L 7 -80 200 -60 200 {}
T {TAP8} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=TAP9 dir=inout}
L 7 -80 220 -60 220 {}
T {TAP9} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=TAP10 dir=inout}
L 7 -80 240 -60 240 {}
T {TAP10} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=TAP11 dir=inout}
L 7 -80 260 -60 260 {}
T {TAP11} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=TAP12 dir=inout}
L 7 -80 280 -60 280 {}
T {TAP12} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=TAP13 dir=inout}
L 7 -80 300 -60 300 {}
T {TAP13} -55 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=TAP14 dir=inout}
L 7 -80 320 -60 320 {}
T {TAP14} -55 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=TAP15 dir=inout}
L 7 -80 340 -60 340 {}
T {TAP15} -55 334 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=TAP16 dir=inout}
L 7 -80 360 -60 360 {}
T {TAP16} -55 354 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=TAP17 dir=inout}
L 7 -80 380 -60 380 {}
T {TAP17} -55 374 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=TAP18 dir=inout}
L 7 -80 400 -60 400 {}
T {TAP18} -55 394 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=TAP19 dir=inout}
L 7 -80 420 -60 420 {}
T {TAP19} -55 414 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=TAP20 dir=inout}
L 7 -80 440 -60 440 {}
T {TAP20} -55 434 0 0 0.15 0.15 {}
B 5 -82.5 457.5 -77.5 462.5 {name=TAP21 dir=inout}
L 7 -80 460 -60 460 {}
T {TAP21} -55 454 0 0 0.15 0.15 {}
B 5 -82.5 477.5 -77.5 482.5 {name=TAP22 dir=inout}
L 7 -80 480 -60 480 {}
T {TAP22} -55 474 0 0 0.15 0.15 {}
B 5 -82.5 497.5 -77.5 502.5 {name=TAP23 dir=inout}
L 7 -80 500 -60 500 {}
T {TAP23} -55 494 0 0 0.15 0.15 {}
B 5 -82.5 517.5 -77.5 522.5 {name=TAP24 dir=inout}
L 7 -80 520 -60 520 {}
T {TAP24} -55 514 0 0 0.15 0.15 {}
B 5 -82.5 537.5 -77.5 542.5 {name=TAP25 dir=inout}
L 7 -80 540 -60 540 {}
T {TAP25} -55 534 0 0 0.15 0.15 {}
B 5 -82.5 557.5 -77.5 562.5 {name=TAP26 dir=inout}
L 7 -80 560 -60 560 {}
T {TAP26} -55 554 0 0 0.15 0.15 {}
B 5 -82.5 577.5 -77.5 582.5 {name=TAP27 dir=inout}
L 7 -80 580 -60 580 {}
T {TAP27} -55 574 0 0 0.15 0.15 {}
B 5 -82.5 597.5 -77.5 602.5 {name=TAP28 dir=inout}
L 7 -80 600 -60 600 {}
T {TAP28} -55 594 0 0 0.15 0.15 {}
B 5 -82.5 617.5 -77.5 622.5 {name=TAP29 dir=inout}
L 7 -80 620 -60 620 {}
T {TAP29} -55 614 0 0 0.15 0.15 {}
B 5 -82.5 637.5 -77.5 642.5 {name=TAP30 dir=inout}
L 7 -80 640 -60 640 {}
T {TAP30} -55 634 0 0 0.15 0.15 {}
B 5 -82.5 657.5 -77.5 662.5 {name=TAP31 dir=inout}
L 7 -80 660 -60 660 {}
T {TAP31} -55 654 0 0 0.15 0.15 {}
B 5 -82.5 677.5 -77.5 682.5 {name=TAP32 dir=inout}
L 7 -80 680 -60 680 {}
T {TAP32} -55 674 0 0 0.15 0.15 {}
B 5 -82.5 697.5 -77.5 702.5 {name=TAP33 dir=inout}
L 7 -80 700 -60 700 {}
T {TAP33} -55 694 0 0 0.15 0.15 {}
B 5 -82.5 717.5 -77.5 722.5 {name=TAP34 dir=inout}
L 7 -80 720 -60 720 {}
T {TAP34} -55 714 0 0 0.15 0.15 {}
B 5 -82.5 737.5 -77.5 742.5 {name=TAP35 dir=inout}
L 7 -80 740 -60 740 {}
T {TAP35} -55 734 0 0 0.15 0.15 {}
B 5 -82.5 757.5 -77.5 762.5 {name=TAP36 dir=inout}
L 7 -80 760 -60 760 {}
T {TAP36} -55 754 0 0 0.15 0.15 {}
B 5 -82.5 777.5 -77.5 782.5 {name=TAP37 dir=inout}
L 7 -80 780 -60 780 {}
T {TAP37} -55 774 0 0 0.15 0.15 {}
B 5 -82.5 797.5 -77.5 802.5 {name=TAP38 dir=inout}
L 7 -80 800 -60 800 {}
T {TAP38} -55 794 0 0 0.15 0.15 {}
B 5 -82.5 817.5 -77.5 822.5 {name=TAP39 dir=inout}
L 7 -80 820 -60 820 {}
T {TAP39} -55 814 0 0 0.15 0.15 {}
B 5 -82.5 837.5 -77.5 842.5 {name=TAP40 dir=inout}
L 7 -80 840 -60 840 {}
T {TAP40} -55 834 0 0 0.15 0.15 {}
B 5 -82.5 857.5 -77.5 862.5 {name=TAP41 dir=inout}
L 7 -80 860 -60 860 {}
T {TAP41} -55 854 0 0 0.15 0.15 {}
B 5 -82.5 877.5 -77.5 882.5 {name=TAP42 dir=inout}
L 7 -80 880 -60 880 {}
T {TAP42} -55 874 0 0 0.15 0.15 {}
B 5 -82.5 897.5 -77.5 902.5 {name=TAP43 dir=inout}
L 7 -80 900 -60 900 {}
T {TAP43} -55 894 0 0 0.15 0.15 {}
B 5 -82.5 917.5 -77.5 922.5 {name=TAP44 dir=inout}
L 7 -80 920 -60 920 {}
T {TAP44} -55 914 0 0 0.15 0.15 {}
B 5 -82.5 937.5 -77.5 942.5 {name=TAP45 dir=inout}
L 7 -80 940 -60 940 {}
T {TAP45} -55 934 0 0 0.15 0.15 {}
B 5 -82.5 957.5 -77.5 962.5 {name=TAP46 dir=inout}
L 7 -80 960 -60 960 {}
T {TAP46} -55 954 0 0 0.15 0.15 {}
B 5 -82.5 977.5 -77.5 982.5 {name=TAP47 dir=inout}
L 7 -80 980 -60 980 {}
T {TAP47} -55 974 0 0 0.15 0.15 {}
B 5 -82.5 997.5 -77.5 1002.5 {name=TAP48 dir=inout}
L 7 -80 1000 -60 1000 {}
T {TAP48} -55 994 0 0 0.15 0.15 {}
B 5 -82.5 1017.5 -77.5 1022.5 {name=TAP49 dir=inout}
L 7 -80 1020 -60 1020 {}
T {TAP49} -55 1014 0 0 0.15 0.15 {}
B 5 -82.5 1037.5 -77.5 1042.5 {name=TAP50 dir=inout}
L 7 -80 1040 -60 1040 {}
T {TAP50} -55 1034 0 0 0.15 0.15 {}
B 5 -82.5 1057.5 -77.5 1062.5 {name=TAP51 dir=inout}
L 7 -80 1060 -60 1060 {}
T {TAP51} -55 1054 0 0 0.15 0.15 {}
B 5 -82.5 1077.5 -77.5 1082.5 {name=TAP52 dir=inout}
L 7 -80 1080 -60 1080 {}
T {TAP52} -55 1074 0 0 0.15 0.15 {}
B 5 -82.5 1097.5 -77.5 1102.5 {name=TAP53 dir=inout}
L 7 -80 1100 -60 1100 {}
T {TAP53} -55 1094 0 0 0.15 0.15 {}
B 5 -82.5 1117.5 -77.5 1122.5 {name=TAP54 dir=inout}
L 7 -80 1120 -60 1120 {}
T {TAP54} -55 1114 0 0 0.15 0.15 {}
B 5 -82.5 1137.5 -77.5 1142.5 {name=TAP55 dir=inout}
L 7 -80 1140 -60 1140 {}
T {TAP55} -55 1134 0 0 0.15 0.15 {}
B 5 -82.5 1157.5 -77.5 1162.5 {name=TAP56 dir=inout}
L 7 -80 1160 -60 1160 {}
T {TAP56} -55 1154 0 0 0.15 0.15 {}
B 5 -82.5 1177.5 -77.5 1182.5 {name=TAP57 dir=inout}
L 7 -80 1180 -60 1180 {}
T {TAP57} -55 1174 0 0 0.15 0.15 {}
B 5 -82.5 1197.5 -77.5 1202.5 {name=TAP58 dir=inout}
L 7 -80 1200 -60 1200 {}
T {TAP58} -55 1194 0 0 0.15 0.15 {}
B 5 -82.5 1217.5 -77.5 1222.5 {name=TAP59 dir=inout}
L 7 -80 1220 -60 1220 {}
T {TAP59} -55 1214 0 0 0.15 0.15 {}
B 5 -82.5 1237.5 -77.5 1242.5 {name=TAP60 dir=inout}
L 7 -80 1240 -60 1240 {}
T {TAP60} -55 1234 0 0 0.15 0.15 {}
B 5 -82.5 1257.5 -77.5 1262.5 {name=TAP61 dir=inout}
L 7 -80 1260 -60 1260 {}
T {TAP61} -55 1254 0 0 0.15 0.15 {}
B 5 -82.5 1277.5 -77.5 1282.5 {name=TAP62 dir=inout}
L 7 -80 1280 -60 1280 {}
T {TAP62} -55 1274 0 0 0.15 0.15 {}
B 5 -82.5 1297.5 -77.5 1302.5 {name=TAP63 dir=inout}
L 7 -80 1300 -60 1300 {}
T {TAP63} -55 1294 0 0 0.15 0.15 {}
B 5 -82.5 1317.5 -77.5 1322.5 {name=TAP64 dir=inout}
L 7 -80 1320 -60 1320 {}
T {TAP64} -55 1314 0 0 0.15 0.15 {}
B 5 -82.5 1337.5 -77.5 1342.5 {name=TAP65 dir=inout}
L 7 -80 1340 -60 1340 {}
T {TAP65} -55 1334 0 0 0.15 0.15 {}
B 5 -82.5 1357.5 -77.5 1362.5 {name=TAP66 dir=inout}
L 7 -80 1360 -60 1360 {}
T {TAP66} -55 1354 0 0 0.15 0.15 {}
B 5 -82.5 1377.5 -77.5 1382.5 {name=TAP67 dir=inout}
L 7 -80 1380 -60 1380 {}
T {TAP67} -55 1374 0 0 0.15 0.15 {}
B 5 -82.5 1397.5 -77.5 1402.5 {name=TAP68 dir=inout}
L 7 -80 1400 -60 1400 {}
T {TAP68} -55 1394 0 0 0.15 0.15 {}
B 5 -82.5 1417.5 -77.5 1422.5 {name=TAP69 dir=inout}
L 7 -80 1420 -60 1420 {}
T {TAP69} -55 1414 0 0 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
