v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference ladder} 0 -1100 0 0 0.4 0.4 {}
T {Every value in this cell is set here, and no script computes it.} 0 -1050 0 0 0.2 0.2 {}
T {R1 to R70: one res_high_po a unit, w 5.73 l 0.50: 59 ohm head + 42 ohm body = 101 ohm,
so the heads match unit to unit and 70 units make 7.1 kohm (78 uA from the references)} 0 -1000 0 0 0.2 0.2 {}
T {C1 to C3, MIM 30x30: 1.8 pF holds
the string's ends and centre against kickback} -300 250 0 0 0.2 0.2 {}
T {C4 to C37, MIM 22x22: about 1 pF from t(j) to t(-j). Tap j feeds a reference gate in slice 32 + j and one in slice 32 - j,
whose drains swing in opposite senses, so the first stage's outputs kick t(j) and t(-j) apart through Cgd.
One MIM between each such pair holds their difference, which is what sets the thresholds.} 300 250 0 0 0.2 0.2 {}
N -20 0 -20 -80 {lab=VSS}
N 0 -30 0 -40 {lab=TAP1}
N 0 -40 0 -50 {lab=TAP1}
N 0 -40 40 -40 {lab=TAP1}
N -20 -80 -20 -160 {lab=VSS}
N 0 -110 0 -120 {lab=TAP2}
N 0 -120 0 -130 {lab=TAP2}
N 0 -120 40 -120 {lab=TAP2}
N -20 -160 -20 -240 {lab=VSS}
N 0 -190 0 -200 {lab=TAP3}
N 0 -200 0 -210 {lab=TAP3}
N 0 -200 40 -200 {lab=TAP3}
N -20 -240 -20 -320 {lab=VSS}
N 0 -270 0 -280 {lab=TAP4}
N 0 -280 0 -290 {lab=TAP4}
N 0 -280 40 -280 {lab=TAP4}
N -20 -320 -20 -400 {lab=VSS}
N 0 -350 0 -360 {lab=TAP5}
N 0 -360 0 -370 {lab=TAP5}
N 0 -360 40 -360 {lab=TAP5}
N -20 -400 -20 -480 {lab=VSS}
N 0 -430 0 -440 {lab=TAP6}
N 0 -440 0 -450 {lab=TAP6}
N 0 -440 40 -440 {lab=TAP6}
N -20 -480 -20 -560 {lab=VSS}
N 0 -510 0 -520 {lab=TAP7}
N 0 -520 0 -530 {lab=TAP7}
N 0 -520 40 -520 {lab=TAP7}
N -20 -560 -20 -640 {lab=VSS}
N 0 -590 0 -600 {lab=TAP8}
N 0 -600 0 -610 {lab=TAP8}
N 0 -600 40 -600 {lab=TAP8}
N -20 -640 -20 -720 {lab=VSS}
N 0 -670 0 -680 {lab=TAP9}
N 0 -680 0 -690 {lab=TAP9}
N 0 -680 40 -680 {lab=TAP9}
N 0 -750 0 -780 {lab=TAP10}
N 0 -780 150 -780 {lab=TAP10}
N 150 -780 300 -780 {lab=TAP10}
N 300 -780 300 -750 {lab=TAP10}
N 150 -780 150 -800 {lab=TAP10}
N 320 -720 320 -640 {lab=VSS}
N 300 -690 300 -680 {lab=TAP11}
N 300 -680 300 -670 {lab=TAP11}
N 300 -680 260 -680 {lab=TAP11}
N 320 -640 320 -560 {lab=VSS}
N 300 -610 300 -600 {lab=TAP12}
N 300 -600 300 -590 {lab=TAP12}
N 300 -600 260 -600 {lab=TAP12}
N 320 -560 320 -480 {lab=VSS}
N 300 -530 300 -520 {lab=TAP13}
N 300 -520 300 -510 {lab=TAP13}
N 300 -520 260 -520 {lab=TAP13}
N 320 -480 320 -400 {lab=VSS}
N 300 -450 300 -440 {lab=TAP14}
N 300 -440 300 -430 {lab=TAP14}
N 300 -440 260 -440 {lab=TAP14}
N 320 -400 320 -320 {lab=VSS}
N 300 -370 300 -360 {lab=TAP15}
N 300 -360 300 -350 {lab=TAP15}
N 300 -360 260 -360 {lab=TAP15}
N 320 -320 320 -240 {lab=VSS}
N 300 -290 300 -280 {lab=TAP16}
N 300 -280 300 -270 {lab=TAP16}
N 300 -280 260 -280 {lab=TAP16}
N 320 -240 320 -160 {lab=VSS}
N 300 -210 300 -200 {lab=TAP17}
N 300 -200 300 -190 {lab=TAP17}
N 300 -200 260 -200 {lab=TAP17}
N 320 -160 320 -80 {lab=VSS}
N 300 -130 300 -120 {lab=TAP18}
N 300 -120 300 -110 {lab=TAP18}
N 300 -120 260 -120 {lab=TAP18}
N 320 -80 320 0 {lab=VSS}
N 300 -50 300 -40 {lab=TAP19}
N 300 -40 300 -30 {lab=TAP19}
N 300 -40 260 -40 {lab=TAP19}
N 300 30 300 60 {lab=TAP20}
N 300 60 450 60 {lab=TAP20}
N 450 60 600 60 {lab=TAP20}
N 600 60 600 30 {lab=TAP20}
N 450 60 450 80 {lab=TAP20}
N 580 0 580 -80 {lab=VSS}
N 600 -30 600 -40 {lab=TAP21}
N 600 -40 600 -50 {lab=TAP21}
N 600 -40 640 -40 {lab=TAP21}
N 580 -80 580 -160 {lab=VSS}
N 600 -110 600 -120 {lab=TAP22}
N 600 -120 600 -130 {lab=TAP22}
N 600 -120 640 -120 {lab=TAP22}
N 580 -160 580 -240 {lab=VSS}
N 600 -190 600 -200 {lab=TAP23}
N 600 -200 600 -210 {lab=TAP23}
N 600 -200 640 -200 {lab=TAP23}
N 580 -240 580 -320 {lab=VSS}
N 600 -270 600 -280 {lab=TAP24}
N 600 -280 600 -290 {lab=TAP24}
N 600 -280 640 -280 {lab=TAP24}
N 580 -320 580 -400 {lab=VSS}
N 600 -350 600 -360 {lab=TAP25}
N 600 -360 600 -370 {lab=TAP25}
N 600 -360 640 -360 {lab=TAP25}
N 580 -400 580 -480 {lab=VSS}
N 600 -430 600 -440 {lab=TAP26}
N 600 -440 600 -450 {lab=TAP26}
N 600 -440 640 -440 {lab=TAP26}
N 580 -480 580 -560 {lab=VSS}
N 600 -510 600 -520 {lab=TAP27}
N 600 -520 600 -530 {lab=TAP27}
N 600 -520 640 -520 {lab=TAP27}
N 580 -560 580 -640 {lab=VSS}
N 600 -590 600 -600 {lab=TAP28}
N 600 -600 600 -610 {lab=TAP28}
N 600 -600 640 -600 {lab=TAP28}
N 580 -640 580 -720 {lab=VSS}
N 600 -670 600 -680 {lab=TAP29}
N 600 -680 600 -690 {lab=TAP29}
N 600 -680 640 -680 {lab=TAP29}
N 600 -750 600 -780 {lab=TAP30}
N 600 -780 750 -780 {lab=TAP30}
N 750 -780 900 -780 {lab=TAP30}
N 900 -780 900 -750 {lab=TAP30}
N 750 -780 750 -800 {lab=TAP30}
N 920 -720 920 -640 {lab=VSS}
N 900 -690 900 -680 {lab=TAP31}
N 900 -680 900 -670 {lab=TAP31}
N 900 -680 860 -680 {lab=TAP31}
N 920 -640 920 -560 {lab=VSS}
N 900 -610 900 -600 {lab=TAP32}
N 900 -600 900 -590 {lab=TAP32}
N 900 -600 860 -600 {lab=TAP32}
N 920 -560 920 -480 {lab=VSS}
N 900 -530 900 -520 {lab=TAP33}
N 900 -520 900 -510 {lab=TAP33}
N 900 -520 860 -520 {lab=TAP33}
N 920 -480 920 -400 {lab=VSS}
N 900 -450 900 -440 {lab=TAP34}
N 900 -440 900 -430 {lab=TAP34}
N 900 -440 860 -440 {lab=TAP34}
N 920 -400 920 -320 {lab=VSS}
N 900 -370 900 -360 {lab=TAP35}
N 900 -360 900 -350 {lab=TAP35}
N 900 -360 860 -360 {lab=TAP35}
N 920 -320 920 -240 {lab=VSS}
N 900 -290 900 -280 {lab=TAP36}
N 900 -280 900 -270 {lab=TAP36}
N 900 -280 860 -280 {lab=TAP36}
N 920 -240 920 -160 {lab=VSS}
N 900 -210 900 -200 {lab=TAP37}
N 900 -200 900 -190 {lab=TAP37}
N 900 -200 860 -200 {lab=TAP37}
N 920 -160 920 -80 {lab=VSS}
N 900 -130 900 -120 {lab=TAP38}
N 900 -120 900 -110 {lab=TAP38}
N 900 -120 860 -120 {lab=TAP38}
N 920 -80 920 0 {lab=VSS}
N 900 -50 900 -40 {lab=TAP39}
N 900 -40 900 -30 {lab=TAP39}
N 900 -40 860 -40 {lab=TAP39}
N 900 30 900 60 {lab=TAP40}
N 900 60 1050 60 {lab=TAP40}
N 1050 60 1200 60 {lab=TAP40}
N 1200 60 1200 30 {lab=TAP40}
N 1050 60 1050 80 {lab=TAP40}
N 1180 0 1180 -80 {lab=VSS}
N 1200 -30 1200 -40 {lab=TAP41}
N 1200 -40 1200 -50 {lab=TAP41}
N 1200 -40 1240 -40 {lab=TAP41}
N 1180 -80 1180 -160 {lab=VSS}
N 1200 -110 1200 -120 {lab=TAP42}
N 1200 -120 1200 -130 {lab=TAP42}
N 1200 -120 1240 -120 {lab=TAP42}
N 1180 -160 1180 -240 {lab=VSS}
N 1200 -190 1200 -200 {lab=TAP43}
N 1200 -200 1200 -210 {lab=TAP43}
N 1200 -200 1240 -200 {lab=TAP43}
N 1180 -240 1180 -320 {lab=VSS}
N 1200 -270 1200 -280 {lab=TAP44}
N 1200 -280 1200 -290 {lab=TAP44}
N 1200 -280 1240 -280 {lab=TAP44}
N 1180 -320 1180 -400 {lab=VSS}
N 1200 -350 1200 -360 {lab=TAP45}
N 1200 -360 1200 -370 {lab=TAP45}
N 1200 -360 1240 -360 {lab=TAP45}
N 1180 -400 1180 -480 {lab=VSS}
N 1200 -430 1200 -440 {lab=TAP46}
N 1200 -440 1200 -450 {lab=TAP46}
N 1200 -440 1240 -440 {lab=TAP46}
N 1180 -480 1180 -560 {lab=VSS}
N 1200 -510 1200 -520 {lab=TAP47}
N 1200 -520 1200 -530 {lab=TAP47}
N 1200 -520 1240 -520 {lab=TAP47}
N 1180 -560 1180 -640 {lab=VSS}
N 1200 -590 1200 -600 {lab=TAP48}
N 1200 -600 1200 -610 {lab=TAP48}
N 1200 -600 1240 -600 {lab=TAP48}
N 1180 -640 1180 -720 {lab=VSS}
N 1200 -670 1200 -680 {lab=TAP49}
N 1200 -680 1200 -690 {lab=TAP49}
N 1200 -680 1240 -680 {lab=TAP49}
N 1200 -750 1200 -780 {lab=TAP50}
N 1200 -780 1350 -780 {lab=TAP50}
N 1350 -780 1500 -780 {lab=TAP50}
N 1500 -780 1500 -750 {lab=TAP50}
N 1350 -780 1350 -800 {lab=TAP50}
N 1520 -720 1520 -640 {lab=VSS}
N 1500 -690 1500 -680 {lab=TAP51}
N 1500 -680 1500 -670 {lab=TAP51}
N 1500 -680 1460 -680 {lab=TAP51}
N 1520 -640 1520 -560 {lab=VSS}
N 1500 -610 1500 -600 {lab=TAP52}
N 1500 -600 1500 -590 {lab=TAP52}
N 1500 -600 1460 -600 {lab=TAP52}
N 1520 -560 1520 -480 {lab=VSS}
N 1500 -530 1500 -520 {lab=TAP53}
N 1500 -520 1500 -510 {lab=TAP53}
N 1500 -520 1460 -520 {lab=TAP53}
N 1520 -480 1520 -400 {lab=VSS}
N 1500 -450 1500 -440 {lab=TAP54}
N 1500 -440 1500 -430 {lab=TAP54}
N 1500 -440 1460 -440 {lab=TAP54}
N 1520 -400 1520 -320 {lab=VSS}
N 1500 -370 1500 -360 {lab=TAP55}
N 1500 -360 1500 -350 {lab=TAP55}
N 1500 -360 1460 -360 {lab=TAP55}
N 1520 -320 1520 -240 {lab=VSS}
N 1500 -290 1500 -280 {lab=TAP56}
N 1500 -280 1500 -270 {lab=TAP56}
N 1500 -280 1460 -280 {lab=TAP56}
N 1520 -240 1520 -160 {lab=VSS}
N 1500 -210 1500 -200 {lab=TAP57}
N 1500 -200 1500 -190 {lab=TAP57}
N 1500 -200 1460 -200 {lab=TAP57}
N 1520 -160 1520 -80 {lab=VSS}
N 1500 -130 1500 -120 {lab=TAP58}
N 1500 -120 1500 -110 {lab=TAP58}
N 1500 -120 1460 -120 {lab=TAP58}
N 1520 -80 1520 0 {lab=VSS}
N 1500 -50 1500 -40 {lab=TAP59}
N 1500 -40 1500 -30 {lab=TAP59}
N 1500 -40 1460 -40 {lab=TAP59}
N 1500 30 1500 60 {lab=TAP60}
N 1500 60 1650 60 {lab=TAP60}
N 1650 60 1800 60 {lab=TAP60}
N 1800 60 1800 30 {lab=TAP60}
N 1650 60 1650 80 {lab=TAP60}
N 1780 0 1780 -80 {lab=VSS}
N 1800 -30 1800 -40 {lab=TAP61}
N 1800 -40 1800 -50 {lab=TAP61}
N 1800 -40 1840 -40 {lab=TAP61}
N 1780 -80 1780 -160 {lab=VSS}
N 1800 -110 1800 -120 {lab=TAP62}
N 1800 -120 1800 -130 {lab=TAP62}
N 1800 -120 1840 -120 {lab=TAP62}
N 1780 -160 1780 -240 {lab=VSS}
N 1800 -190 1800 -200 {lab=TAP63}
N 1800 -200 1800 -210 {lab=TAP63}
N 1800 -200 1840 -200 {lab=TAP63}
N 1780 -240 1780 -320 {lab=VSS}
N 1800 -270 1800 -280 {lab=TAP64}
N 1800 -280 1800 -290 {lab=TAP64}
N 1800 -280 1840 -280 {lab=TAP64}
N 1780 -320 1780 -400 {lab=VSS}
N 1800 -350 1800 -360 {lab=TAP65}
N 1800 -360 1800 -370 {lab=TAP65}
N 1800 -360 1840 -360 {lab=TAP65}
N 1780 -400 1780 -480 {lab=VSS}
N 1800 -430 1800 -440 {lab=TAP66}
N 1800 -440 1800 -450 {lab=TAP66}
N 1800 -440 1840 -440 {lab=TAP66}
N 1780 -480 1780 -560 {lab=VSS}
N 1800 -510 1800 -520 {lab=TAP67}
N 1800 -520 1800 -530 {lab=TAP67}
N 1800 -520 1840 -520 {lab=TAP67}
N 1780 -560 1780 -640 {lab=VSS}
N 1800 -590 1800 -600 {lab=TAP68}
N 1800 -600 1800 -610 {lab=TAP68}
N 1800 -600 1840 -600 {lab=TAP68}
N 1780 -640 1780 -720 {lab=VSS}
N 1800 -670 1800 -680 {lab=TAP69}
N 1800 -680 1800 -690 {lab=TAP69}
N 1800 -680 1840 -680 {lab=TAP69}
N 0 30 0 80 {lab=VRB}
N 0 80 0 120 {lab=VRB}
N 0 80 -120 80 {lab=VRB}
N 1800 -750 1800 -800 {lab=VRT}
N 1800 -800 1800 -840 {lab=VRT}
N 1800 -800 1920 -800 {lab=VRT}
C {iopin.sym} 1800 -840 3 0 {name=io0 lab=VRT}
C {iopin.sym} 0 120 1 0 {name=io1 lab=VRB}
C {iopin.sym} -120 140 1 0 {name=io2 lab=VSS}
C {iopin.sym} 40 -40 0 0 {name=io3 lab=TAP1}
C {iopin.sym} 40 -120 0 0 {name=io4 lab=TAP2}
C {iopin.sym} 40 -200 0 0 {name=io5 lab=TAP3}
C {iopin.sym} 40 -280 0 0 {name=io6 lab=TAP4}
C {iopin.sym} 40 -360 0 0 {name=io7 lab=TAP5}
C {iopin.sym} 40 -440 0 0 {name=io8 lab=TAP6}
C {iopin.sym} 40 -520 0 0 {name=io9 lab=TAP7}
C {iopin.sym} 40 -600 0 0 {name=io10 lab=TAP8}
C {iopin.sym} 40 -680 0 0 {name=io11 lab=TAP9}
C {iopin.sym} 150 -800 3 0 {name=io12 lab=TAP10}
C {iopin.sym} 260 -680 2 0 {name=io13 lab=TAP11}
C {iopin.sym} 260 -600 2 0 {name=io14 lab=TAP12}
C {iopin.sym} 260 -520 2 0 {name=io15 lab=TAP13}
C {iopin.sym} 260 -440 2 0 {name=io16 lab=TAP14}
C {iopin.sym} 260 -360 2 0 {name=io17 lab=TAP15}
C {iopin.sym} 260 -280 2 0 {name=io18 lab=TAP16}
C {iopin.sym} 260 -200 2 0 {name=io19 lab=TAP17}
C {iopin.sym} 260 -120 2 0 {name=io20 lab=TAP18}
C {iopin.sym} 260 -40 2 0 {name=io21 lab=TAP19}
C {iopin.sym} 450 80 1 0 {name=io22 lab=TAP20}
C {iopin.sym} 640 -40 0 0 {name=io23 lab=TAP21}
C {iopin.sym} 640 -120 0 0 {name=io24 lab=TAP22}
C {iopin.sym} 640 -200 0 0 {name=io25 lab=TAP23}
C {iopin.sym} 640 -280 0 0 {name=io26 lab=TAP24}
C {iopin.sym} 640 -360 0 0 {name=io27 lab=TAP25}
C {iopin.sym} 640 -440 0 0 {name=io28 lab=TAP26}
C {iopin.sym} 640 -520 0 0 {name=io29 lab=TAP27}
C {iopin.sym} 640 -600 0 0 {name=io30 lab=TAP28}
C {iopin.sym} 640 -680 0 0 {name=io31 lab=TAP29}
C {iopin.sym} 750 -800 3 0 {name=io32 lab=TAP30}
C {iopin.sym} 860 -680 2 0 {name=io33 lab=TAP31}
C {iopin.sym} 860 -600 2 0 {name=io34 lab=TAP32}
C {iopin.sym} 860 -520 2 0 {name=io35 lab=TAP33}
C {iopin.sym} 860 -440 2 0 {name=io36 lab=TAP34}
C {iopin.sym} 860 -360 2 0 {name=io37 lab=TAP35}
C {iopin.sym} 860 -280 2 0 {name=io38 lab=TAP36}
C {iopin.sym} 860 -200 2 0 {name=io39 lab=TAP37}
C {iopin.sym} 860 -120 2 0 {name=io40 lab=TAP38}
C {iopin.sym} 860 -40 2 0 {name=io41 lab=TAP39}
C {iopin.sym} 1050 80 1 0 {name=io42 lab=TAP40}
C {iopin.sym} 1240 -40 0 0 {name=io43 lab=TAP41}
C {iopin.sym} 1240 -120 0 0 {name=io44 lab=TAP42}
C {iopin.sym} 1240 -200 0 0 {name=io45 lab=TAP43}
C {iopin.sym} 1240 -280 0 0 {name=io46 lab=TAP44}
C {iopin.sym} 1240 -360 0 0 {name=io47 lab=TAP45}
C {iopin.sym} 1240 -440 0 0 {name=io48 lab=TAP46}
C {iopin.sym} 1240 -520 0 0 {name=io49 lab=TAP47}
C {iopin.sym} 1240 -600 0 0 {name=io50 lab=TAP48}
C {iopin.sym} 1240 -680 0 0 {name=io51 lab=TAP49}
C {iopin.sym} 1350 -800 3 0 {name=io52 lab=TAP50}
C {iopin.sym} 1460 -680 2 0 {name=io53 lab=TAP51}
C {iopin.sym} 1460 -600 2 0 {name=io54 lab=TAP52}
C {iopin.sym} 1460 -520 2 0 {name=io55 lab=TAP53}
C {iopin.sym} 1460 -440 2 0 {name=io56 lab=TAP54}
C {iopin.sym} 1460 -360 2 0 {name=io57 lab=TAP55}
C {iopin.sym} 1460 -280 2 0 {name=io58 lab=TAP56}
C {iopin.sym} 1460 -200 2 0 {name=io59 lab=TAP57}
C {iopin.sym} 1460 -120 2 0 {name=io60 lab=TAP58}
C {iopin.sym} 1460 -40 2 0 {name=io61 lab=TAP59}
C {iopin.sym} 1650 80 1 0 {name=io62 lab=TAP60}
C {iopin.sym} 1840 -40 0 0 {name=io63 lab=TAP61}
C {iopin.sym} 1840 -120 0 0 {name=io64 lab=TAP62}
C {iopin.sym} 1840 -200 0 0 {name=io65 lab=TAP63}
C {iopin.sym} 1840 -280 0 0 {name=io66 lab=TAP64}
C {iopin.sym} 1840 -360 0 0 {name=io67 lab=TAP65}
C {iopin.sym} 1840 -440 0 0 {name=io68 lab=TAP66}
C {iopin.sym} 1840 -520 0 0 {name=io69 lab=TAP67}
C {iopin.sym} 1840 -600 0 0 {name=io70 lab=TAP68}
C {iopin.sym} 1840 -680 0 0 {name=io71 lab=TAP69}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -80 0 0 {name=R2 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -160 0 0 {name=R3 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -240 0 0 {name=R4 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -320 0 0 {name=R5 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -400 0 0 {name=R6 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -480 0 0 {name=R7 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -560 0 0 {name=R8 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -640 0 0 {name=R9 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -720 0 0 {name=R10 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -720 2 0 {name=R11 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -640 2 0 {name=R12 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -560 2 0 {name=R13 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -480 2 0 {name=R14 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -400 2 0 {name=R15 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -320 2 0 {name=R16 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -240 2 0 {name=R17 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -160 2 0 {name=R18 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -80 2 0 {name=R19 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 0 2 0 {name=R20 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 0 0 0 {name=R21 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -80 0 0 {name=R22 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -160 0 0 {name=R23 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -240 0 0 {name=R24 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -320 0 0 {name=R25 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -400 0 0 {name=R26 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -480 0 0 {name=R27 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -560 0 0 {name=R28 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -640 0 0 {name=R29 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -720 0 0 {name=R30 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -720 2 0 {name=R31 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -640 2 0 {name=R32 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -560 2 0 {name=R33 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -480 2 0 {name=R34 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -400 2 0 {name=R35 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -320 2 0 {name=R36 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -240 2 0 {name=R37 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -160 2 0 {name=R38 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -80 2 0 {name=R39 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 0 2 0 {name=R40 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 0 0 0 {name=R41 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -80 0 0 {name=R42 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -160 0 0 {name=R43 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -240 0 0 {name=R44 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -320 0 0 {name=R45 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -400 0 0 {name=R46 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -480 0 0 {name=R47 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -560 0 0 {name=R48 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -640 0 0 {name=R49 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -720 0 0 {name=R50 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -720 2 0 {name=R51 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -640 2 0 {name=R52 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -560 2 0 {name=R53 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -480 2 0 {name=R54 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -400 2 0 {name=R55 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -320 2 0 {name=R56 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -240 2 0 {name=R57 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -160 2 0 {name=R58 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -80 2 0 {name=R59 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 0 2 0 {name=R60 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 0 0 0 {name=R61 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -80 0 0 {name=R62 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -160 0 0 {name=R63 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -240 0 0 {name=R64 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -320 0 0 {name=R65 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -400 0 0 {name=R66 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -480 0 0 {name=R67 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -560 0 0 {name=R68 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -640 0 0 {name=R69 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -720 0 0 {name=R70 W=5.73 L=0.50 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 110 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -770 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 420 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 420 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 420 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 420 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 420 0 0 {name=C8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 420 0 0 {name=C9 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 420 0 0 {name=C10 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 420 0 0 {name=C11 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 420 0 0 {name=C12 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 420 0 0 {name=C13 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 420 0 0 {name=C14 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 420 0 0 {name=C15 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C16 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 600 0 0 {name=C17 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 600 0 0 {name=C18 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 600 0 0 {name=C19 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 600 0 0 {name=C20 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C21 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 600 0 0 {name=C22 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 600 0 0 {name=C23 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 600 0 0 {name=C24 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 600 0 0 {name=C25 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=C26 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 600 0 0 {name=C27 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 780 0 0 {name=C28 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 780 0 0 {name=C29 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 780 0 0 {name=C30 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 780 0 0 {name=C31 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 780 0 0 {name=C32 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 780 0 0 {name=C33 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 780 0 0 {name=C34 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 780 0 0 {name=C35 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 780 0 0 {name=C36 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 780 0 0 {name=C37 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -740 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 390 0 0 {name=l9 sig_type=std_logic lab=TAP35}
C {lab_pin.sym} 0 450 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 390 0 0 {name=l11 sig_type=std_logic lab=TAP36}
C {lab_pin.sym} 300 450 0 0 {name=l12 sig_type=std_logic lab=TAP34}
C {lab_pin.sym} 480 390 0 0 {name=l13 sig_type=std_logic lab=TAP37}
C {lab_pin.sym} 480 450 0 0 {name=l14 sig_type=std_logic lab=TAP33}
C {lab_pin.sym} 660 390 0 0 {name=l15 sig_type=std_logic lab=TAP38}
C {lab_pin.sym} 660 450 0 0 {name=l16 sig_type=std_logic lab=TAP32}
C {lab_pin.sym} 840 390 0 0 {name=l17 sig_type=std_logic lab=TAP39}
C {lab_pin.sym} 840 450 0 0 {name=l18 sig_type=std_logic lab=TAP31}
C {lab_pin.sym} 1020 390 0 0 {name=l19 sig_type=std_logic lab=TAP40}
C {lab_pin.sym} 1020 450 0 0 {name=l20 sig_type=std_logic lab=TAP30}
C {lab_pin.sym} 1200 390 0 0 {name=l21 sig_type=std_logic lab=TAP41}
C {lab_pin.sym} 1200 450 0 0 {name=l22 sig_type=std_logic lab=TAP29}
C {lab_pin.sym} 1380 390 0 0 {name=l23 sig_type=std_logic lab=TAP42}
C {lab_pin.sym} 1380 450 0 0 {name=l24 sig_type=std_logic lab=TAP28}
C {lab_pin.sym} 1560 390 0 0 {name=l25 sig_type=std_logic lab=TAP43}
C {lab_pin.sym} 1560 450 0 0 {name=l26 sig_type=std_logic lab=TAP27}
C {lab_pin.sym} 1740 390 0 0 {name=l27 sig_type=std_logic lab=TAP44}
C {lab_pin.sym} 1740 450 0 0 {name=l28 sig_type=std_logic lab=TAP26}
C {lab_pin.sym} 1920 390 0 0 {name=l29 sig_type=std_logic lab=TAP45}
C {lab_pin.sym} 1920 450 0 0 {name=l30 sig_type=std_logic lab=TAP25}
C {lab_pin.sym} 2100 390 0 0 {name=l31 sig_type=std_logic lab=TAP46}
C {lab_pin.sym} 2100 450 0 0 {name=l32 sig_type=std_logic lab=TAP24}
C {lab_pin.sym} 2280 390 0 0 {name=l33 sig_type=std_logic lab=TAP47}
C {lab_pin.sym} 2280 450 0 0 {name=l34 sig_type=std_logic lab=TAP23}
C {lab_pin.sym} 300 570 0 0 {name=l35 sig_type=std_logic lab=TAP48}
C {lab_pin.sym} 300 630 0 0 {name=l36 sig_type=std_logic lab=TAP22}
C {lab_pin.sym} 480 570 0 0 {name=l37 sig_type=std_logic lab=TAP49}
C {lab_pin.sym} 480 630 0 0 {name=l38 sig_type=std_logic lab=TAP21}
C {lab_pin.sym} 660 570 0 0 {name=l39 sig_type=std_logic lab=TAP50}
C {lab_pin.sym} 660 630 0 0 {name=l40 sig_type=std_logic lab=TAP20}
C {lab_pin.sym} 840 570 0 0 {name=l41 sig_type=std_logic lab=TAP51}
C {lab_pin.sym} 840 630 0 0 {name=l42 sig_type=std_logic lab=TAP19}
C {lab_pin.sym} 1020 570 0 0 {name=l43 sig_type=std_logic lab=TAP52}
C {lab_pin.sym} 1020 630 0 0 {name=l44 sig_type=std_logic lab=TAP18}
C {lab_pin.sym} 1200 570 0 0 {name=l45 sig_type=std_logic lab=TAP53}
C {lab_pin.sym} 1200 630 0 0 {name=l46 sig_type=std_logic lab=TAP17}
C {lab_pin.sym} 1380 570 0 0 {name=l47 sig_type=std_logic lab=TAP54}
C {lab_pin.sym} 1380 630 0 0 {name=l48 sig_type=std_logic lab=TAP16}
C {lab_pin.sym} 1560 570 0 0 {name=l49 sig_type=std_logic lab=TAP55}
C {lab_pin.sym} 1560 630 0 0 {name=l50 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 1740 570 0 0 {name=l51 sig_type=std_logic lab=TAP56}
C {lab_pin.sym} 1740 630 0 0 {name=l52 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 1920 570 0 0 {name=l53 sig_type=std_logic lab=TAP57}
C {lab_pin.sym} 1920 630 0 0 {name=l54 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 2100 570 0 0 {name=l55 sig_type=std_logic lab=TAP58}
C {lab_pin.sym} 2100 630 0 0 {name=l56 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 2280 570 0 0 {name=l57 sig_type=std_logic lab=TAP59}
C {lab_pin.sym} 2280 630 0 0 {name=l58 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 300 750 0 0 {name=l59 sig_type=std_logic lab=TAP60}
C {lab_pin.sym} 300 810 0 0 {name=l60 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 480 750 0 0 {name=l61 sig_type=std_logic lab=TAP61}
C {lab_pin.sym} 480 810 0 0 {name=l62 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 660 750 0 0 {name=l63 sig_type=std_logic lab=TAP62}
C {lab_pin.sym} 660 810 0 0 {name=l64 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 840 750 0 0 {name=l65 sig_type=std_logic lab=TAP63}
C {lab_pin.sym} 840 810 0 0 {name=l66 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 1020 750 0 0 {name=l67 sig_type=std_logic lab=TAP64}
C {lab_pin.sym} 1020 810 0 0 {name=l68 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1200 750 0 0 {name=l69 sig_type=std_logic lab=TAP65}
C {lab_pin.sym} 1200 810 0 0 {name=l70 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 1380 750 0 0 {name=l71 sig_type=std_logic lab=TAP66}
C {lab_pin.sym} 1380 810 0 0 {name=l72 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 1560 750 0 0 {name=l73 sig_type=std_logic lab=TAP67}
C {lab_pin.sym} 1560 810 0 0 {name=l74 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 1740 750 0 0 {name=l75 sig_type=std_logic lab=TAP68}
C {lab_pin.sym} 1740 810 0 0 {name=l76 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1920 750 0 0 {name=l77 sig_type=std_logic lab=TAP69}
C {lab_pin.sym} 1920 810 0 0 {name=l78 sig_type=std_logic lab=TAP1}
