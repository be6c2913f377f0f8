v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 620 -1940 620 -1970 {}
N 620 -1970 620 -1990 {}
N 620 -1700 620 -1670 {}
N 620 -1670 620 -1650 {}
N 800 -1700 800 -1670 {}
N 800 -1670 800 -1650 {}
N 620 -1860 720 -1860 {}
N 580 -1940 560 -1940 {}
N 560 -1940 560 -1800 {}
N 560 -1800 560 -1700 {}
N 560 -1700 580 -1700 {}
N 460 -1800 560 -1800 {}
N 620 -1910 620 -1890 {}
N 620 -1830 620 -1760 {}
N 620 -1760 620 -1730 {}
N 620 -1760 800 -1760 {}
N 800 -1760 800 -1730 {}
N 860 -1880 840 -1880 {}
N 840 -1880 840 -1760 {}
N 840 -1760 840 -1640 {}
N 840 -1640 860 -1640 {}
N 900 -1850 900 -1760 {}
N 900 -1760 900 -1670 {}
N 900 -1880 900 -1910 {}
N 900 -1910 900 -1930 {}
N 900 -1640 900 -1610 {}
N 900 -1610 900 -1590 {}
N 800 -1760 840 -1760 {}
N 900 -1760 1000 -1760 {}
N 1080 -1880 1060 -1880 {}
N 1060 -1880 1060 -1760 {}
N 1060 -1760 1060 -1640 {}
N 1060 -1640 1080 -1640 {}
N 1120 -1850 1120 -1760 {}
N 1120 -1760 1120 -1670 {}
N 1120 -1880 1120 -1910 {}
N 1120 -1910 1120 -1930 {}
N 1120 -1640 1120 -1610 {}
N 1120 -1610 1120 -1590 {}
N 1000 -1760 1060 -1760 {}
N 1120 -1760 1190 -1760 {}
N 1220 -1740 1220 -1720 {}
N 1380 -1880 1360 -1880 {}
N 1360 -1880 1360 -1760 {}
N 1360 -1760 1360 -1640 {}
N 1360 -1640 1380 -1640 {}
N 1420 -1850 1420 -1760 {}
N 1420 -1760 1420 -1670 {}
N 1420 -1880 1420 -1910 {}
N 1420 -1910 1420 -1930 {}
N 1420 -1640 1420 -1610 {}
N 1420 -1610 1420 -1590 {}
N 1250 -1760 1300 -1760 {}
N 1300 -1760 1360 -1760 {}
N 1300 -1760 1300 -1730 {}
N 1420 -1760 1630 -1760 {}
N 1700 -1880 1680 -1880 {}
N 1680 -1880 1680 -1760 {}
N 1680 -1760 1680 -1640 {}
N 1680 -1640 1700 -1640 {}
N 1740 -1850 1740 -1760 {}
N 1740 -1760 1740 -1670 {}
N 1740 -1880 1740 -1910 {}
N 1740 -1910 1740 -1930 {}
N 1740 -1640 1740 -1610 {}
N 1740 -1610 1740 -1590 {}
N 1630 -1760 1680 -1760 {}
N 1740 -1760 1810 -1760 {}
N 1840 -1740 1840 -1720 {}
N 2000 -1880 1980 -1880 {}
N 1980 -1880 1980 -1760 {}
N 1980 -1760 1980 -1640 {}
N 1980 -1640 2000 -1640 {}
N 2040 -1850 2040 -1760 {}
N 2040 -1760 2040 -1670 {}
N 2040 -1880 2040 -1910 {}
N 2040 -1910 2040 -1930 {}
N 2040 -1640 2040 -1610 {}
N 2040 -1610 2040 -1590 {}
N 1870 -1760 1920 -1760 {}
N 1920 -1760 1980 -1760 {}
N 1920 -1760 1920 -1730 {}
N 2040 -1760 2090 -1760 {}
N 2160 -1880 2140 -1880 {}
N 2140 -1880 2140 -1760 {}
N 2140 -1760 2140 -1640 {}
N 2140 -1640 2160 -1640 {}
N 2200 -1850 2200 -1760 {}
N 2200 -1760 2200 -1670 {}
N 2200 -1880 2200 -1910 {}
N 2200 -1910 2200 -1930 {}
N 2200 -1640 2200 -1610 {}
N 2200 -1610 2200 -1590 {}
N 2090 -1760 2140 -1760 {}
N 2200 -1760 2270 -1760 {}
N 2300 -1740 2300 -1720 {}
N 2460 -1880 2440 -1880 {}
N 2440 -1880 2440 -1760 {}
N 2440 -1760 2440 -1640 {}
N 2440 -1640 2460 -1640 {}
N 2500 -1850 2500 -1760 {}
N 2500 -1760 2500 -1670 {}
N 2500 -1880 2500 -1910 {}
N 2500 -1910 2500 -1930 {}
N 2500 -1640 2500 -1610 {}
N 2500 -1610 2500 -1590 {}
N 2330 -1760 2380 -1760 {}
N 2380 -1760 2440 -1760 {}
N 2380 -1760 2380 -1730 {}
N 2500 -1760 2550 -1760 {}
N 2620 -1880 2600 -1880 {}
N 2600 -1880 2600 -1760 {}
N 2600 -1760 2600 -1640 {}
N 2600 -1640 2620 -1640 {}
N 2660 -1850 2660 -1760 {}
N 2660 -1760 2660 -1670 {}
N 2660 -1880 2660 -1910 {}
N 2660 -1910 2660 -1930 {}
N 2660 -1640 2660 -1610 {}
N 2660 -1610 2660 -1590 {}
N 2550 -1760 2600 -1760 {}
N 2660 -1760 2730 -1760 {}
N 2760 -1740 2760 -1720 {}
N 2920 -1880 2900 -1880 {}
N 2900 -1880 2900 -1760 {}
N 2900 -1760 2900 -1640 {}
N 2900 -1640 2920 -1640 {}
N 2960 -1850 2960 -1760 {}
N 2960 -1760 2960 -1670 {}
N 2960 -1880 2960 -1910 {}
N 2960 -1910 2960 -1930 {}
N 2960 -1640 2960 -1610 {}
N 2960 -1610 2960 -1590 {}
N 2790 -1760 2840 -1760 {}
N 2840 -1760 2900 -1760 {}
N 2840 -1760 2840 -1730 {}
N 2960 -1760 3010 -1760 {}
N 3080 -1880 3060 -1880 {}
N 3060 -1880 3060 -1760 {}
N 3060 -1760 3060 -1640 {}
N 3060 -1640 3080 -1640 {}
N 3120 -1850 3120 -1760 {}
N 3120 -1760 3120 -1670 {}
N 3120 -1880 3120 -1910 {}
N 3120 -1910 3120 -1930 {}
N 3120 -1640 3120 -1610 {}
N 3120 -1610 3120 -1590 {}
N 3010 -1760 3060 -1760 {}
N 3120 -1760 3190 -1760 {}
N 3220 -1740 3220 -1720 {}
N 3380 -1880 3360 -1880 {}
N 3360 -1880 3360 -1760 {}
N 3360 -1760 3360 -1640 {}
N 3360 -1640 3380 -1640 {}
N 3420 -1850 3420 -1760 {}
N 3420 -1760 3420 -1670 {}
N 3420 -1880 3420 -1910 {}
N 3420 -1910 3420 -1930 {}
N 3420 -1640 3420 -1610 {}
N 3420 -1610 3420 -1590 {}
N 3250 -1760 3300 -1760 {}
N 3300 -1760 3360 -1760 {}
N 3300 -1760 3300 -1730 {}
N 3420 -1760 3470 -1760 {}
N 1120 -1420 1120 -1450 {}
N 1120 -1450 1120 -1470 {}
N 1240 -1420 1240 -1450 {}
N 1240 -1450 1240 -1470 {}
N 1360 -1420 1360 -1450 {}
N 1360 -1450 1360 -1470 {}
N 1120 -1060 1120 -1030 {}
N 1120 -1030 1120 -1010 {}
N 1120 -1160 1090 -1160 {}
N 1120 -1260 1150 -1260 {}
N 1120 -1390 1120 -1340 {}
N 1120 -1340 1240 -1340 {}
N 1240 -1340 1360 -1340 {}
N 1360 -1340 1360 -1390 {}
N 1240 -1390 1240 -1340 {}
N 1120 -1340 1120 -1290 {}
N 1120 -1230 1120 -1190 {}
N 1120 -1130 1120 -1090 {}
N 1000 -1760 1000 -1420 {}
N 1000 -1420 1080 -1420 {}
N 1000 -1420 1000 -1260 {}
N 1000 -1260 1080 -1260 {}
N 1440 -1420 1420 -1420 {}
N 1420 -1420 1420 -1300 {}
N 1420 -1300 1420 -1180 {}
N 1420 -1180 1440 -1180 {}
N 1480 -1390 1480 -1300 {}
N 1480 -1300 1480 -1210 {}
N 1480 -1420 1480 -1450 {}
N 1480 -1450 1480 -1470 {}
N 1480 -1180 1480 -1150 {}
N 1480 -1150 1480 -1130 {}
N 1360 -1340 1420 -1340 {}
N 1480 -1300 1540 -1300 {}
N 1630 -1760 1630 -1510 {}
N 1630 -1510 1180 -1510 {}
N 1180 -1510 1180 -1420 {}
N 1180 -1420 1200 -1420 {}
N 1180 -1420 1180 -1160 {}
N 1180 -1160 1160 -1160 {}
N 1700 -1420 1680 -1420 {}
N 1680 -1420 1680 -1300 {}
N 1680 -1300 1680 -1180 {}
N 1680 -1180 1700 -1180 {}
N 1740 -1390 1740 -1300 {}
N 1740 -1300 1740 -1210 {}
N 1740 -1420 1740 -1450 {}
N 1740 -1450 1740 -1470 {}
N 1740 -1180 1740 -1150 {}
N 1740 -1150 1740 -1130 {}
N 1630 -1510 1630 -1300 {}
N 1630 -1300 1680 -1300 {}
N 1820 -1420 1800 -1420 {}
N 1800 -1420 1800 -1300 {}
N 1800 -1300 1800 -1180 {}
N 1800 -1180 1820 -1180 {}
N 1860 -1390 1860 -1300 {}
N 1860 -1300 1860 -1210 {}
N 1860 -1420 1860 -1450 {}
N 1860 -1450 1860 -1470 {}
N 1860 -1180 1860 -1150 {}
N 1860 -1150 1860 -1130 {}
N 1740 -1300 1800 -1300 {}
N 1860 -1300 1920 -1300 {}
N 2160 -1420 2140 -1420 {}
N 2140 -1420 2140 -1300 {}
N 2140 -1300 2140 -1180 {}
N 2140 -1180 2160 -1180 {}
N 2200 -1390 2200 -1300 {}
N 2200 -1300 2200 -1210 {}
N 2200 -1420 2200 -1450 {}
N 2200 -1450 2200 -1470 {}
N 2200 -1180 2200 -1150 {}
N 2200 -1150 2200 -1130 {}
N 2090 -1760 2090 -1300 {}
N 2090 -1300 2140 -1300 {}
N 2280 -1420 2260 -1420 {}
N 2260 -1420 2260 -1300 {}
N 2260 -1300 2260 -1180 {}
N 2260 -1180 2280 -1180 {}
N 2320 -1390 2320 -1300 {}
N 2320 -1300 2320 -1210 {}
N 2320 -1420 2320 -1450 {}
N 2320 -1450 2320 -1470 {}
N 2320 -1180 2320 -1150 {}
N 2320 -1150 2320 -1130 {}
N 2200 -1300 2260 -1300 {}
N 2320 -1300 2380 -1300 {}
N 2480 -1420 2480 -1450 {}
N 2480 -1450 2480 -1470 {}
N 2600 -1420 2600 -1450 {}
N 2600 -1450 2600 -1470 {}
N 2480 -1160 2480 -1130 {}
N 2480 -1130 2480 -1110 {}
N 2480 -1260 2510 -1260 {}
N 2480 -1390 2480 -1340 {}
N 2480 -1340 2600 -1340 {}
N 2600 -1340 2600 -1390 {}
N 2480 -1340 2480 -1290 {}
N 2480 -1230 2480 -1190 {}
N 2090 -1510 2420 -1510 {}
N 2420 -1510 2420 -1420 {}
N 2420 -1420 2440 -1420 {}
N 2420 -1420 2420 -1260 {}
N 2420 -1260 2440 -1260 {}
N 2700 -1420 2680 -1420 {}
N 2680 -1420 2680 -1300 {}
N 2680 -1300 2680 -1180 {}
N 2680 -1180 2700 -1180 {}
N 2740 -1390 2740 -1300 {}
N 2740 -1300 2740 -1210 {}
N 2740 -1420 2740 -1450 {}
N 2740 -1450 2740 -1470 {}
N 2740 -1180 2740 -1150 {}
N 2740 -1150 2740 -1130 {}
N 2600 -1340 2680 -1340 {}
N 2740 -1300 2800 -1300 {}
N 2900 -1420 2880 -1420 {}
N 2880 -1420 2880 -1300 {}
N 2880 -1300 2880 -1180 {}
N 2880 -1180 2900 -1180 {}
N 2940 -1390 2940 -1300 {}
N 2940 -1300 2940 -1210 {}
N 2940 -1420 2940 -1450 {}
N 2940 -1450 2940 -1470 {}
N 2940 -1180 2940 -1150 {}
N 2940 -1150 2940 -1130 {}
N 2550 -1760 2550 -1570 {}
N 2550 -1570 2880 -1570 {}
N 2880 -1570 2880 -1420 {}
N 3080 -1420 3080 -1450 {}
N 3080 -1450 3080 -1470 {}
N 3200 -1420 3200 -1450 {}
N 3200 -1450 3200 -1470 {}
N 3080 -1160 3080 -1130 {}
N 3080 -1130 3080 -1110 {}
N 3080 -1260 3110 -1260 {}
N 2940 -1300 3020 -1300 {}
N 3040 -1420 3020 -1420 {}
N 3020 -1420 3020 -1300 {}
N 3020 -1300 3020 -1260 {}
N 3020 -1260 3040 -1260 {}
N 3080 -1390 3080 -1340 {}
N 3080 -1340 3200 -1340 {}
N 3200 -1340 3200 -1390 {}
N 3080 -1340 3080 -1290 {}
N 3080 -1230 3080 -1190 {}
N 3010 -1760 3010 -1600 {}
N 3010 -1600 3140 -1600 {}
N 3140 -1600 3140 -1420 {}
N 3140 -1420 3160 -1420 {}
N 3140 -1420 3140 -1160 {}
N 3140 -1160 3120 -1160 {}
N 3280 -1420 3260 -1420 {}
N 3260 -1420 3260 -1300 {}
N 3260 -1300 3260 -1180 {}
N 3260 -1180 3280 -1180 {}
N 3320 -1390 3320 -1300 {}
N 3320 -1300 3320 -1210 {}
N 3320 -1420 3320 -1450 {}
N 3320 -1450 3320 -1470 {}
N 3320 -1180 3320 -1150 {}
N 3320 -1150 3320 -1130 {}
N 3200 -1340 3260 -1340 {}
N 3320 -1300 3380 -1300 {}
N 3580 -1440 3580 -1470 {}
N 3580 -1470 3580 -1490 {}
N 3580 -1200 3580 -1170 {}
N 3580 -1170 3580 -1150 {}
N 3700 -1200 3700 -1170 {}
N 3700 -1170 3700 -1150 {}
N 3580 -1360 3600 -1360 {}
N 3580 -1410 3580 -1390 {}
N 3580 -1330 3580 -1280 {}
N 3580 -1280 3580 -1230 {}
N 3580 -1280 3700 -1280 {}
N 3700 -1280 3700 -1230 {}
N 3700 -1280 3760 -1280 {}
N 1000 -1420 1000 -1540 {}
N 1000 -1540 3520 -1540 {}
N 3520 -1540 3520 -1440 {}
N 3520 -1440 3540 -1440 {}
N 3520 -1440 3520 -1200 {}
N 3520 -1200 3540 -1200 {}
N 3470 -1760 3490 -1760 {}
N 3490 -1760 3490 -1360 {}
N 3490 -1360 3540 -1360 {}
N 3490 -1360 3490 -1140 {}
N 3490 -1140 3640 -1140 {}
N 3640 -1140 3640 -1200 {}
N 3640 -1200 3660 -1200 {}
N 3840 -1400 3820 -1400 {}
N 3820 -1400 3820 -1280 {}
N 3820 -1280 3820 -1160 {}
N 3820 -1160 3840 -1160 {}
N 3880 -1370 3880 -1280 {}
N 3880 -1280 3880 -1190 {}
N 3880 -1400 3880 -1430 {}
N 3880 -1430 3880 -1450 {}
N 3880 -1160 3880 -1130 {}
N 3880 -1130 3880 -1110 {}
N 3760 -1280 3820 -1280 {}
N 3960 -1400 3940 -1400 {}
N 3940 -1400 3940 -1280 {}
N 3940 -1280 3940 -1160 {}
N 3940 -1160 3960 -1160 {}
N 4000 -1370 4000 -1280 {}
N 4000 -1280 4000 -1190 {}
N 4000 -1400 4000 -1430 {}
N 4000 -1430 4000 -1450 {}
N 4000 -1160 4000 -1130 {}
N 4000 -1130 4000 -1110 {}
N 3880 -1280 3940 -1280 {}
N 4000 -1280 4060 -1280 {}
N 1240 -980 1240 -1010 {}
N 1240 -1010 1240 -1030 {}
N 1160 -870 1100 -870 {}
N 1320 -870 1380 -870 {}
N 1240 -950 1240 -920 {}
N 1160 -900 1160 -920 {}
N 1160 -920 1240 -920 {}
N 1240 -920 1320 -920 {}
N 1320 -920 1320 -900 {}
N 1200 -870 1240 -870 {}
N 1240 -870 1280 -870 {}
N 1240 -870 1240 -820 {}
N 1240 -820 1160 -820 {}
N 1160 -840 1160 -820 {}
N 1160 -820 1160 -760 {}
N 1560 -720 1560 -690 {}
N 1560 -690 1560 -670 {}
N 1660 -920 1640 -920 {}
N 1640 -920 1640 -800 {}
N 1640 -800 1640 -680 {}
N 1640 -680 1660 -680 {}
N 1700 -890 1700 -800 {}
N 1700 -800 1700 -710 {}
N 1700 -920 1700 -950 {}
N 1700 -950 1700 -970 {}
N 1700 -680 1700 -650 {}
N 1700 -650 1700 -630 {}
N 1320 -840 1320 -800 {}
N 1320 -800 1420 -800 {}
N 1420 -800 1560 -800 {}
N 1560 -800 1640 -800 {}
N 1420 -800 1420 -770 {}
N 1560 -800 1560 -750 {}
N 1000 -1260 1000 -660 {}
N 1000 -660 1500 -660 {}
N 1500 -660 1500 -720 {}
N 1500 -720 1520 -720 {}
N 1800 -920 1780 -920 {}
N 1780 -920 1780 -800 {}
N 1780 -800 1780 -680 {}
N 1780 -680 1800 -680 {}
N 1840 -890 1840 -800 {}
N 1840 -800 1840 -710 {}
N 1840 -920 1840 -950 {}
N 1840 -950 1840 -970 {}
N 1840 -680 1840 -650 {}
N 1840 -650 1840 -630 {}
N 1700 -800 1780 -800 {}
N 1940 -920 1920 -920 {}
N 1920 -920 1920 -800 {}
N 1920 -800 1920 -680 {}
N 1920 -680 1940 -680 {}
N 1980 -890 1980 -800 {}
N 1980 -800 1980 -710 {}
N 1980 -920 1980 -950 {}
N 1980 -950 1980 -970 {}
N 1980 -680 1980 -650 {}
N 1980 -650 1980 -630 {}
N 1840 -800 1920 -800 {}
N 2080 -920 2060 -920 {}
N 2060 -920 2060 -800 {}
N 2060 -800 2060 -680 {}
N 2060 -680 2080 -680 {}
N 2120 -890 2120 -800 {}
N 2120 -800 2120 -710 {}
N 2120 -920 2120 -950 {}
N 2120 -950 2120 -970 {}
N 2120 -680 2120 -650 {}
N 2120 -650 2120 -630 {}
N 1980 -800 2060 -800 {}
N 2120 -800 2180 -800 {}
N 380 -920 360 -920 {}
N 360 -920 360 -800 {}
N 360 -800 360 -680 {}
N 360 -680 380 -680 {}
N 420 -890 420 -800 {}
N 420 -800 420 -710 {}
N 420 -920 420 -950 {}
N 420 -950 420 -970 {}
N 420 -680 420 -650 {}
N 420 -650 420 -630 {}
N 280 -800 360 -800 {}
N 420 -800 480 -800 {}
T {comparator phases} 0 -2160 0 0 0.5 0.5 {}
C {iopin.sym} 40 -2080 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 40 -2050 0 0 {name=p_VSS lab=VSS}
T {clock gate} 440 -2040 0 0 0.3 0.3 {}
C {ipin.sym} 460 -1800 0 0 {name=p_CLK lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1940 0 0 {name=MPG1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1860 0 0 {name=MPG2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1700 0 0 {name=MNG1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 780 -1700 0 0 {name=MNG2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -1990 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -1650 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -1650 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -1860 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 620 -1900 0 0 {name=l5 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 580 -1860 0 0 {name=l6 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 760 -1700 0 0 {name=l7 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1880 0 0 {name=MPG3
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1640 0 0 {name=MNG3
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -1930 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -1590 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 700 -1760 0 0 {name=l10 sig_type=std_logic lab=phase2}
T {CLK sits on the supply side, so a
gated clock moves clk_s only once.
The series PMOS are W 1.} 360 -1620 0 0 0.2 0.2 {}
T {ph0 is high in phase I
and while disabled. G3 2/1
drives the line and the gates} 850 -1580 0 0 0.2 0.2 {}
T {RC delay line} 1060 -2040 0 0 0.3 0.3 {}
C {lab_wire.sym} 960 -1760 0 0 {name=l11 sig_type=std_logic lab=ph0}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1880 0 0 {name=MPD1a
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1640 0 0 {name=MND1a
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -1930 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -1590 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 -1760 3 0 {name=R1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 1170 -1760 0 0 {name=l14 sig_type=std_logic lab=rc1a}
C {lab_pin.sym} 1220 -1720 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -1700 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1880 0 0 {name=MPD1b
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1640 0 0 {name=MND1b
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -1930 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -1590 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1340 -1760 0 0 {name=l18 sig_type=std_logic lab=rc1b}
C {lab_pin.sym} 1300 -1670 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1620 -1760 0 0 {name=l20 sig_type=std_logic lab=ph1}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1880 0 0 {name=MPD2a
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -1640 0 0 {name=MND2a
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1740 -1930 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -1590 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1840 -1760 3 0 {name=R2
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 1790 -1760 0 0 {name=l23 sig_type=std_logic lab=rc2a}
C {lab_pin.sym} 1840 -1720 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -1700 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -1880 0 0 {name=MPD2b
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -1640 0 0 {name=MND2b
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 -1930 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 -1590 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1960 -1760 0 0 {name=l27 sig_type=std_logic lab=rc2b}
C {lab_pin.sym} 1920 -1670 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2080 -1760 0 0 {name=l29 sig_type=std_logic lab=ph2}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -1880 0 0 {name=MPD3a
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -1640 0 0 {name=MND3a
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 -1930 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 -1590 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 -1760 3 0 {name=R3
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 2250 -1760 0 0 {name=l32 sig_type=std_logic lab=rc3a}
C {lab_pin.sym} 2300 -1720 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 -1700 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -1880 0 0 {name=MPD3b
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -1640 0 0 {name=MND3b
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2500 -1930 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -1590 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2420 -1760 0 0 {name=l36 sig_type=std_logic lab=rc3b}
C {lab_pin.sym} 2380 -1670 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2540 -1760 0 0 {name=l38 sig_type=std_logic lab=ph3}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -1880 0 0 {name=MPD4a
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -1640 0 0 {name=MND4a
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2660 -1930 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 -1590 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2760 -1760 3 0 {name=R4
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 2710 -1760 0 0 {name=l41 sig_type=std_logic lab=rc4a}
C {lab_pin.sym} 2760 -1720 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -1700 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -1880 0 0 {name=MPD4b
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -1640 0 0 {name=MND4b
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2960 -1930 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 -1590 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2880 -1760 0 0 {name=l45 sig_type=std_logic lab=rc4b}
C {lab_pin.sym} 2840 -1670 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3000 -1760 0 0 {name=l47 sig_type=std_logic lab=ph4}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -1880 0 0 {name=MPD5a
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -1640 0 0 {name=MND5a
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3120 -1930 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 -1590 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3220 -1760 3 0 {name=R5
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 3170 -1760 0 0 {name=l50 sig_type=std_logic lab=rc5a}
C {lab_pin.sym} 3220 -1720 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -1700 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1880 0 0 {name=MPD5b
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -1640 0 0 {name=MND5b
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 -1930 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -1590 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3340 -1760 0 0 {name=l54 sig_type=std_logic lab=rc5b}
C {lab_pin.sym} 3300 -1670 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3460 -1760 0 0 {name=l56 sig_type=std_logic lab=ph5}
T {R1 to R5 about 19 kohm, C1 to C5 about 100 fF: 2.2 ns a step
at tt, 2.9 ns at ss -40 C. Poly RC drifts less over corners
than gate delay, so the inverters are minimum.} 1240 -2060 0 0 0.2 0.2 {}
T {switch phases} 1060 -1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1420 0 0 {name=MPA1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -1420 0 0 {name=MPA2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1420 0 0 {name=MPA3
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1260 0 0 {name=MNA1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -1160 0 1 {name=MNA2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1060 0 0 {name=MNA3
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -1470 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 -1470 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -1470 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -1010 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1090 -1160 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 -1260 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1120 -1210 0 0 {name=l63 sig_type=std_logic lab=a_s}
C {lab_wire.sym} 1120 -1110 0 0 {name=l64 sig_type=std_logic lab=a_t}
C {lab_pin.sym} 1320 -1420 0 0 {name=l65 sig_type=std_logic lab=en}
C {lab_pin.sym} 1080 -1060 0 0 {name=l66 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1420 0 0 {name=MPSA
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1180 0 0 {name=MNSA
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 -1470 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -1130 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1400 -1340 0 0 {name=l69 sig_type=std_logic lab=s1a_b}
C {opin.sym} 1540 -1300 0 0 {name=p_s1a lab=s1a}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1420 0 0 {name=MPSB1
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -1180 0 0 {name=MNSB1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1740 -1470 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -1130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -1420 0 0 {name=MPSB2
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -1180 0 0 {name=MNSB2
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1860 -1470 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -1130 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1770 -1300 0 0 {name=l74 sig_type=std_logic lab=s1b_b}
C {opin.sym} 1920 -1300 0 0 {name=p_s1b lab=s1b}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -1420 0 0 {name=MPSC1
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -1180 0 0 {name=MNSC1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 -1470 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 -1130 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1420 0 0 {name=MPSC2
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1180 0 0 {name=MNSC2
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 -1470 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -1130 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2230 -1300 0 0 {name=l79 sig_type=std_logic lab=s1c_b}
C {opin.sym} 2380 -1300 0 0 {name=p_s1c lab=s1c}
T {s1a closes with ph1 and opens
with ph0. It stays low while en
is low, so the auto-zero switches
of the comparators stay open.} 1220 -1170 0 0 0.2 0.2 {}
T {SB1 SC1 S2I 1/2 predrive the 2/4 output
drivers: edges of 0.7 ns or less into
160 fF at ss -40 C} 1660 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -1420 0 0 {name=MPB1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -1420 0 0 {name=MPB2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -1260 0 0 {name=MNB1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -1160 0 1 {name=MNB2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2480 -1470 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 -1470 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 -1110 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 -1260 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2480 -1210 0 0 {name=l84 sig_type=std_logic lab=b_s}
C {lab_pin.sym} 2560 -1420 0 0 {name=l85 sig_type=std_logic lab=en}
C {lab_pin.sym} 2520 -1160 0 1 {name=l86 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -1420 0 0 {name=MPS2B
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -1180 0 0 {name=MNS2B
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2740 -1470 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2740 -1130 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2650 -1340 0 0 {name=l89 sig_type=std_logic lab=s2_b_n}
C {opin.sym} 2800 -1300 0 0 {name=p_s2_b lab=s2_b}
T {s2_b opens with ph2, so the plates float
after S1c has opened, and closes with ph2.
It stays low while en is low, so neither
plate loads OUTP or VREF in standby.} 2360 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -1420 0 0 {name=MPH1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -1180 0 0 {name=MNH1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2940 -1470 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2940 -1130 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -1420 0 0 {name=MPH2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -1420 0 0 {name=MPH3
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -1260 0 0 {name=MNH2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -1160 0 1 {name=MNH3
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3080 -1470 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 -1470 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 -1110 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3110 -1260 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3000 -1300 0 0 {name=l96 sig_type=std_logic lab=ph3_b}
C {lab_wire.sym} 3080 -1210 0 0 {name=l97 sig_type=std_logic lab=h_s}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1420 0 0 {name=MPH4
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1180 0 0 {name=MNH4
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3320 -1470 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -1130 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3230 -1340 0 0 {name=l100 sig_type=std_logic lab=share_b}
C {opin.sym} 3380 -1300 0 0 {name=p_share lab=share}
T {share is high from ph3 falling to ph4
falling, only in phase II: about 2 ns
after s2_b opens and 2 ns before s2 closes} 2860 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -1440 0 0 {name=MPT1
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -1360 0 0 {name=MPT2
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -1200 0 0 {name=MNT1
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -1200 0 0 {name=MNT2
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3580 -1490 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -1150 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 -1150 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3600 -1360 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3580 -1400 0 0 {name=l105 sig_type=std_logic lab=t_s}
C {lab_wire.sym} 3750 -1280 0 0 {name=l106 sig_type=std_logic lab=s2_n}
C {sky130_fd_pr/pfet_01v8.sym} 3860 -1400 0 0 {name=MPS2I
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3860 -1160 0 0 {name=MNS2I
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3880 -1450 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3880 -1110 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3980 -1400 0 0 {name=MPS2O
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3980 -1160 0 0 {name=MNS2O
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4000 -1450 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4000 -1110 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3910 -1280 0 0 {name=l111 sig_type=std_logic lab=s2_i}
C {opin.sym} 4060 -1280 0 0 {name=p_s2 lab=s2}
T {s2 closes after ph5 falls and opens at once when ph0 rises.
Series PMOS W 2, pull-downs W 0.5} 3500 -1060 0 0 0.2 0.2 {}
T {sample strobe} 1460 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -980 0 0 {name=MPE
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -870 0 1 {name=MPD
W=4
L=2
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -870 0 0 {name=MPM
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1240 -1030 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -980 0 0 {name=l113 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1100 -870 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -870 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1210 -920 0 0 {name=l116 sig_type=std_logic lab=bias_s}
C {iopin.sym} 1160 -760 0 1 {name=p_ibn lab=ibn}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -720 0 0 {name=MNR
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1560 -670 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -740 0 0 {name=CR model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 -710 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -920 0 0 {name=MPR1
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -680 0 0 {name=MNR1
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -970 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -630 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1380 -800 0 0 {name=l121 sig_type=std_logic lab=ramp}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -920 0 0 {name=MPR2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -680 0 0 {name=MNR2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -970 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1750 -800 0 0 {name=l124 sig_type=std_logic lab=smp_b}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -920 0 0 {name=MPR3
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -680 0 0 {name=MNR3
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -970 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -630 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1890 -800 0 0 {name=l127 sig_type=std_logic lab=smp_1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -920 0 0 {name=MPR4
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -680 0 0 {name=MNR4
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -970 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -630 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2030 -800 0 0 {name=l130 sig_type=std_logic lab=smp_2}
C {opin.sym} 2180 -800 0 0 {name=p_smp lab=smp}
T {MPE cuts the bias branch
while disabled} 1330 -1010 0 0 0.2 0.2 {}
T {MPD: diode for the 5 uA from ref_mirror,
lvt for headroom at 1.62 V. MPM: half
copy, 2.5 uA into the ramp cap} 790 -940 0 0 0.2 0.2 {}
T {MNR resets the
ramp in phase I} 1440 -600 0 0 0.2 0.2 {}
T {CR about 0.9 pF: the trip
comes 250 ns after reset at tt} 1180 -560 0 0 0.2 0.2 {}
T {R1 long L keeps the crowbar
current low on the slow ramp.
R2 to R4 taper up to 4/2} 1660 -580 0 0 0.2 0.2 {}
T {enable} 300 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -920 0 0 {name=MPE1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -680 0 0 {name=MNE1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -970 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -630 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {ipin.sym} 280 -800 0 0 {name=p_en lab=en}
C {lab_pin.sym} 480 -800 0 1 {name=l133 sig_type=std_logic lab=en_b}
T {E1 minimum: en_b
drives gates only} 300 -560 0 0 0.2 0.2 {}
T {wire load estimate} 300 -420 0 0 0.3 0.3 {}
C {capa.sym} 380 -320 0 0 {name=Cw1 value=60f}
C {lab_pin.sym} 380 -350 0 0 {name=l134 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 380 -290 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {capa.sym} 540 -320 0 0 {name=Cw2 value=60f}
C {lab_pin.sym} 540 -350 0 0 {name=l136 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 540 -290 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {capa.sym} 700 -320 0 0 {name=Cw3 value=60f}
C {lab_pin.sym} 700 -350 0 0 {name=l138 sig_type=std_logic lab=s1c}
C {lab_pin.sym} 700 -290 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {capa.sym} 860 -320 0 0 {name=Cw4 value=60f}
C {lab_pin.sym} 860 -350 0 0 {name=l140 sig_type=std_logic lab=s2}
C {lab_pin.sym} 860 -290 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {capa.sym} 1020 -320 0 0 {name=Cw5 value=60f}
C {lab_pin.sym} 1020 -350 0 0 {name=l142 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 1020 -290 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {capa.sym} 1180 -320 0 0 {name=Cw6 value=40f}
C {lab_pin.sym} 1180 -350 0 0 {name=l144 sig_type=std_logic lab=smp}
C {lab_pin.sym} 1180 -290 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {capa.sym} 1340 -320 0 0 {name=Cw7 value=5f}
C {lab_pin.sym} 1340 -350 0 0 {name=l146 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1340 -290 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 -320 0 0 {name=Cw8 value=10f}
C {lab_pin.sym} 1500 -350 0 0 {name=l148 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1500 -290 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 -320 0 0 {name=Cw9 value=60f}
C {lab_pin.sym} 1660 -350 0 0 {name=l150 sig_type=std_logic lab=share}
C {lab_pin.sym} 1660 -290 0 0 {name=l151 sig_type=std_logic lab=VSS}
