v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=ph}
C {ipin.sym} 1400 600 0 0 {name=p2 lab=code0}
C {ipin.sym} 1820 600 0 0 {name=p3 lab=code1}
C {ipin.sym} 2240 600 0 0 {name=p4 lab=code2}
C {ipin.sym} 2660 600 0 0 {name=p5 lab=code3}
C {ipin.sym} 3080 600 0 0 {name=p6 lab=code4}
C {opin.sym} 1300 100 0 0 {name=p7 lab=tap}
C {opin.sym} 4400 200 0 0 {name=p8 lab=clkb}
C {iopin.sym} -200 -100 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 1000 0 0 {name=p10 lab=vss}
C {asap7/pfet.sym} -20 50 2 1 {name=inp model=pmos_lvt l=20n nfin=16}
C {asap7/nfet.sym} -20 150 0 0 {name=inn model=nmos_lvt l=20n nfin=24}
C {asap7/pfet.sym} 500 50 2 1 {name=a1p model=pmos_lvt l=20n nfin=16}
C {asap7/nfet.sym} 500 150 0 0 {name=a1n model=nmos_lvt l=20n nfin=16}
C {asap7/pfet.sym} 1020 50 2 1 {name=a2p model=pmos_lvt l=20n nfin=16}
C {asap7/nfet.sym} 1020 150 0 0 {name=a2n model=nmos_lvt l=20n nfin=16}
C {asap7/pfet.sym} 1540 50 2 1 {name=a3p model=pmos_lvt l=20n nfin=16}
C {asap7/nfet.sym} 1540 150 0 0 {name=a3n model=nmos_lvt l=20n nfin=16}
C {asap7/pfet.sym} 500 550 2 1 {name=y0p model=pmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 500 650 0 0 {name=y0n model=nmos_lvt l=20n nfin=48}
C {asap7/pfet.sym} 1020 550 2 1 {name=y1p model=pmos_lvt l=20n nfin=18}
C {asap7/nfet.sym} 1020 650 0 0 {name=y1n model=nmos_lvt l=20n nfin=36}
C {asap7/pfet.sym} 1380 550 0 0 {name=var0 model=pmos_lvt l=20n nfin=42}
C {asap7/cap.sym} 1500 630 0 0 {name=Cdec0 value="\{60f*cscale\}"}
C {asap7/pfet.sym} 1800 550 0 0 {name=var1 model=pmos_lvt l=20n nfin=84}
C {asap7/cap.sym} 1920 630 0 0 {name=Cdec1 value="\{120f*cscale\}"}
C {asap7/pfet.sym} 2220 550 0 0 {name=var2 model=pmos_lvt l=20n nfin=168}
C {asap7/cap.sym} 2340 630 0 0 {name=Cdec2 value="\{240f*cscale\}"}
C {asap7/pfet.sym} 2640 550 0 0 {name=var3 model=pmos_lvt l=20n nfin=336}
C {asap7/cap.sym} 2760 630 0 0 {name=Cdec3 value="\{480f*cscale\}"}
C {asap7/pfet.sym} 3060 550 0 0 {name=var4 model=pmos_lvt l=20n nfin=672}
C {asap7/cap.sym} 3180 630 0 0 {name=Cdec4 value="\{960f*cscale\}"}
C {asap7/pfet.sym} 3680 550 2 1 {name=y2p model=pmos_lvt l=20n nfin=12}
C {asap7/nfet.sym} 3680 650 0 0 {name=y2n model=nmos_lvt l=20n nfin=36}
C {asap7/res.sym} 3700 470 0 0 {name=RY value="\{1.67k*rscale\}"}
C {asap7/nfet.sym} 3980 250 0 0 {name=aoib model=nmos_lvt l=20n nfin=24}
C {asap7/nfet.sym} 3980 350 0 0 {name=aoia model=nmos_lvt l=20n nfin=24}
C {asap7/nfet.sym} 4180 250 0 0 {name=aoiy model=nmos_lvt l=20n nfin=6}
C {asap7/nfet.sym} 4380 350 0 0 {name=aoim model=nmos_lvt l=20n nfin=6}
N 4400 300 4400 320 {}
N 4400 380 4400 400 {}
N 4360 350 4320 350 {}
C {lab_pin.sym} 4400 300 0 1 {name=l100 lab=m}
C {lab_pin.sym} 4400 400 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 4400 350 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 4320 350 0 0 {name=l103 lab=n1}
C {asap7/pfet.sym} 3980 50 2 1 {name=aoipa model=pmos_lvt l=20n nfin=24}
C {asap7/pfet.sym} 4180 50 2 1 {name=aoipb model=pmos_lvt l=20n nfin=24}
C {asap7/pfet.sym} 3980 150 2 1 {name=aoipy model=pmos_lvt l=20n nfin=16}
C {asap7/cap.sym} 0 930 0 0 {name=Cw_a value="\{cwire*cscale\}"}
C {asap7/cap.sym} 200 930 0 0 {name=Cw_clkb value="\{cwire*cscale\}"}
C {asap7/cap.sym} 400 930 0 0 {name=Cw_m value="\{cwire*cscale\}"}
C {asap7/cap.sym} 600 930 0 0 {name=Cw_n1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 800 930 0 0 {name=Cw_n2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1000 930 0 0 {name=Cw_pu value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1200 930 0 0 {name=Cw_tap value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1400 930 0 0 {name=Cw_y value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1600 930 0 0 {name=Cw_y1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 1800 930 0 0 {name=Cw_y2 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2000 930 0 0 {name=Cw_yr value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2200 930 0 0 {name=Cw_delay1 value="\{cwire*cscale\}"}
C {asap7/cap.sym} 2400 930 0 0 {name=Cw_delay2 value="\{cwire*cscale\}"}
T {16 fins: with inn, input threshold 0.31 V at ss
and 0.34 V at ff, 60 to 80 mV above the ring's
mid swing; wide for a small offset} 25 38 0 0 0.15 0.15 {}
T {24 fins: each fin loads the ring's phase
node, so the input grows less than the chain} 25 138 0 0 0.15 0.15 {}
N 0 20 0 0 {}
N 0 80 0 100 {}
N 0 100 0 120 {}
N 0 180 0 200 {}
N -40 50 -40 100 {}
N -40 100 -40 150 {}
C {lab_pin.sym} 0 50 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 150 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 0 200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 0 0 0 1 {name=l4 lab=vdd}
T {16 fins: rising-edge delay,
wide to average its mismatch} 545 38 0 0 0.15 0.15 {}
T {16 fins: matches a1p} 545 138 0 0 0.15 0.15 {}
N 520 20 520 0 {}
N 520 80 520 100 {}
N 520 100 520 120 {}
N 520 180 520 200 {}
N 480 50 480 100 {}
N 480 100 480 150 {}
C {lab_pin.sym} 520 50 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 150 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {16 fins: drives a3 and
the divider input} 1065 38 0 0 0.15 0.15 {}
T {16 fins: drives a3 and
the divider input} 1065 138 0 0 0.15 0.15 {}
N 1040 20 1040 0 {}
N 1040 80 1040 100 {}
N 1040 100 1040 120 {}
N 1040 180 1040 200 {}
N 1000 50 1000 100 {}
N 1000 100 1000 150 {}
C {lab_pin.sym} 1040 50 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1040 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1040 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=vdd}
T {16 fins: drives the delay stage
of the rising edge} 1585 38 0 0 0.15 0.15 {}
T {16 fins: matches a3p} 1585 138 0 0 0.15 0.15 {}
N 1560 20 1560 0 {}
N 1560 80 1560 100 {}
N 1560 100 1560 120 {}
N 1560 180 1560 200 {}
N 1520 50 1520 100 {}
N 1520 100 1520 150 {}
C {lab_pin.sym} 1560 50 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1560 150 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1560 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1560 0 0 1 {name=l16 lab=vdd}
N -200 100 -40 100 {}
N 0 100 240 100 {}
N 240 100 480 100 {}
N 520 100 760 100 {}
N 760 100 1000 100 {}
N 1040 100 1300 100 {}
N 1300 100 1520 100 {}
N 1560 100 1800 100 {}
C {lab_pin.sym} 240 100 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 760 100 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 1800 100 0 1 {name=l19 lab=delay1}
T {4 fins: slow y1 rise holds y low
until the rising clk edge has passed} 545 538 0 0 0.15 0.15 {}
T {48 fins: fast y1 fall shortens
the falling path} 545 638 0 0 0.15 0.15 {}
N 520 520 520 500 {}
N 520 580 520 600 {}
N 520 600 520 620 {}
N 520 680 520 700 {}
N 480 550 480 600 {}
N 480 600 480 650 {}
C {lab_pin.sym} 520 550 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 520 650 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l23 lab=vdd}
T {18 fins: sets trim step
with the varactors} 1065 538 0 0 0.15 0.15 {}
T {36 fins: y2 reaches 0 before next rise
at code 31, ss_hot, 4.5 GHz, 0.30 fF} 1065 638 0 0 0.15 0.15 {}
N 1040 520 1040 500 {}
N 1040 580 1040 600 {}
N 1040 600 1040 620 {}
N 1040 680 1040 700 {}
N 1000 550 1000 600 {}
N 1000 600 1000 650 {}
C {lab_pin.sym} 1040 550 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1040 650 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1040 700 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1040 500 0 1 {name=l27 lab=vdd}
N 240 100 240 600 {}
N 240 600 480 600 {}
N 520 600 1000 600 {}
C {lab_pin.sym} 520 600 0 0 {name=l28 lab=y1}
N 1040 600 1200 600 {}
N 1200 600 1200 460 {}
T {42 fins: binary varactor, inverted
below 0.45 v when code0 is high} 1340 700 0 0 0.15 0.15 {}
T {holds code line
against varactor
kickback} 1515 615 0 0 0.12 0.12 {}
N 1400 520 1460 520 {}
N 1460 520 1460 580 {}
N 1460 580 1400 580 {}
N 1400 580 1400 600 {}
N 1400 600 1500 600 {}
N 1360 460 1360 550 {}
C {lab_pin.sym} 1400 550 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1500 660 0 1 {name=l30 lab=vss}
T {84 fins: binary varactor, inverted
below 0.45 v when code1 is high} 1760 700 0 0 0.15 0.15 {}
T {holds code line
against varactor
kickback} 1935 615 0 0 0.12 0.12 {}
N 1820 520 1880 520 {}
N 1880 520 1880 580 {}
N 1880 580 1820 580 {}
N 1820 580 1820 600 {}
N 1820 600 1920 600 {}
N 1780 460 1780 550 {}
C {lab_pin.sym} 1820 550 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1920 660 0 1 {name=l32 lab=vss}
T {168 fins: binary varactor, inverted
below 0.45 v when code2 is high} 2180 700 0 0 0.15 0.15 {}
T {holds code line
against varactor
kickback} 2355 615 0 0 0.12 0.12 {}
N 2240 520 2300 520 {}
N 2300 520 2300 580 {}
N 2300 580 2240 580 {}
N 2240 580 2240 600 {}
N 2240 600 2340 600 {}
N 2200 460 2200 550 {}
C {lab_pin.sym} 2240 550 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2340 660 0 1 {name=l34 lab=vss}
T {336 fins: binary varactor, inverted
below 0.45 v when code3 is high} 2600 700 0 0 0.15 0.15 {}
T {holds code line
against varactor
kickback} 2775 615 0 0 0.12 0.12 {}
N 2660 520 2720 520 {}
N 2720 520 2720 580 {}
N 2720 580 2660 580 {}
N 2660 580 2660 600 {}
N 2660 600 2760 600 {}
N 2620 460 2620 550 {}
C {lab_pin.sym} 2660 550 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2760 660 0 1 {name=l36 lab=vss}
T {672 fins: binary varactor, inverted
below 0.45 v when code4 is high} 3020 700 0 0 0.15 0.15 {}
T {holds code line
against varactor
kickback} 3195 615 0 0 0.12 0.12 {}
N 3080 520 3140 520 {}
N 3140 520 3140 580 {}
N 3140 580 3080 580 {}
N 3080 580 3080 600 {}
N 3080 600 3180 600 {}
N 3040 460 3040 550 {}
C {lab_pin.sym} 3080 550 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 3180 660 0 1 {name=l38 lab=vss}
T {12 fins: y rises before the next
falling edge at ss_hot and 4.5 GHz} 3725 538 0 0 0.15 0.15 {}
T {36 fins: trimmed edge kept sharp} 3725 638 0 0 0.15 0.15 {}
T {slows y rise only,
keeps y off the rising edge} 3440 380 0 0 0.15 0.15 {}
N 3700 520 3700 500 {}
N 3700 580 3700 600 {}
N 3700 600 3700 620 {}
N 3700 680 3700 700 {}
N 3660 550 3660 600 {}
N 3660 600 3660 650 {}
N 3700 600 3900 600 {}
C {lab_pin.sym} 3700 500 0 1 {name=l39 lab=yr}
C {lab_pin.sym} 3700 440 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 3700 550 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 3700 650 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 3700 700 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 3900 600 0 1 {name=l44 lab=y}
C {asap7/pfet.sym} 3880 750 2 1 {name=ycap model=pmos_lvt l=20n nfin=96}
N 3900 720 3900 750 {}
N 3900 750 3900 780 {}
N 3860 750 3820 750 {}
C {lab_pin.sym} 3900 750 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 3820 750 0 0 {name=l107 lab=y}
T {96 fins: loads y while it is low, so y
rises after the rising clk edge at code 0} 3925 738 0 0 0.15 0.15 {}
T {64 fins: loads y while it is high, so the
rise of y2 and pu keeps y below vdd + 50 mV} 4125 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4080 750 0 0 {name=ycapn model=nmos_lvt l=20n nfin=64}
N 4100 720 4100 750 {}
N 4100 750 4100 780 {}
N 4060 750 4020 750 {}
C {lab_pin.sym} 4100 750 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 4020 750 0 0 {name=l111 lab=y}
C {asap7/pfet.sym} 2060 50 2 1 {name=d1p model=pmos_lvt l=20n nfin=32}
C {asap7/nfet.sym} 2060 150 0 0 {name=d1n model=nmos_lvt l=20n nfin=32}
N 2080 20 2080 0 {}
N 2080 80 2080 100 {}
N 2080 100 2080 120 {}
N 2080 180 2080 200 {}
N 2040 50 2040 100 {}
N 2040 100 2040 150 {}
N 1800 100 2040 100 {}
N 2080 100 2320 100 {}
C {lab_pin.sym} 2080 50 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 2080 150 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2080 200 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2080 0 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2320 100 0 0 {name=l90 lab=delay2}
T {32 fins: delay stage of the rising
edge, wide for low mismatch} 2105 38 0 0 0.15 0.15 {}
T {32 fins: matches d1p} 2105 138 0 0 0.15 0.15 {}
T {32 fins: drives a and acap} 2625 38 0 0 0.15 0.15 {}
T {32 fins: matches d2p} 2625 138 0 0 0.15 0.15 {}
T {98 fins: with dcap2 and acap,
the rising delay that
centres the mid code} 2345 288 0 0 0.15 0.15 {}
T {160 fins: its share of the delay
keeps delay2 from dipping
below ground} 2605 288 0 0 0.15 0.15 {}
T {308 fins: most of the
rising delay} 2865 288 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2300 300 2 1 {name=dcap model=pmos_lvt l=20n nfin=98}
N 2320 270 2320 300 {}
N 2320 300 2320 330 {}
N 2280 300 2240 300 {}
C {lab_pin.sym} 2320 300 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 2240 300 0 0 {name=l105 lab=delay1}
C {asap7/pfet.sym} 2560 300 2 1 {name=dcap2 model=pmos_lvt l=20n nfin=160}
N 2580 270 2580 300 {}
N 2580 300 2580 330 {}
N 2540 300 2500 300 {}
C {lab_pin.sym} 2580 300 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 2500 300 0 0 {name=l113 lab=delay2}
C {asap7/pfet.sym} 2580 50 2 1 {name=d2p model=pmos_lvt l=20n nfin=32}
C {asap7/nfet.sym} 2580 150 0 0 {name=d2n model=nmos_lvt l=20n nfin=32}
N 2600 20 2600 0 {}
N 2600 80 2600 100 {}
N 2600 100 2600 120 {}
N 2600 180 2600 200 {}
N 2560 50 2560 100 {}
N 2560 100 2560 150 {}
N 2320 100 2560 100 {}
N 2600 100 2840 100 {}
C {lab_pin.sym} 2600 50 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2600 150 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2600 200 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2600 0 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2840 100 0 1 {name=l95 lab=a}
C {asap7/pfet.sym} 2820 300 2 1 {name=acap model=pmos_lvt l=20n nfin=308}
N 2840 270 2840 300 {}
N 2840 300 2840 330 {}
N 2800 300 2760 300 {}
C {lab_pin.sym} 2840 300 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2760 300 0 0 {name=l109 lab=a}
N 1200 460 1360 460 {}
N 1360 460 1780 460 {}
N 1780 460 2200 460 {}
N 2200 460 2620 460 {}
N 2620 460 3040 460 {}
N 3040 460 3660 460 {}
N 3660 460 3660 550 {}
C {lab_pin.sym} 1200 460 0 0 {name=l45 lab=y2}
T {24 fins: rising clk edge
from a and n2, low mismatch} 4025 238 0 0 0.15 0.15 {}
T {24 fins: stack partner of aoib,
a on the ground side keeps m off clkb} 4025 338 0 0 0.15 0.15 {}
T {6 fins: only holds clkb
low while y is high} 4225 238 0 0 0.15 0.15 {}
T {6 fins: holds m at ground while n2 is low,
so the fall of a cannot pull it below} 4425 338 0 0 0.15 0.15 {}
T {24 fins: with aoipy, clk fall into the
19-fin buffer; a wider pull-up couples
the edges of a and n2 onto its output} 4025 38 0 0 0.15 0.15 {}
T {24 fins: matches aoipa} 4225 38 0 0 0.15 0.15 {}
T {16 fins: small, since each fin couples
the swing of pu and clkb into y} 4025 138 0 0 0.15 0.15 {}
N 4000 20 4000 0 {}
N 4000 80 4000 100 {}
N 4000 100 4000 120 {}
N 4000 100 4200 100 {}
N 4200 80 4200 100 {}
N 4200 20 4200 0 {}
N 4000 180 4000 200 {}
N 4000 200 4000 220 {}
N 4200 200 4200 220 {}
N 4000 200 4200 200 {}
N 4200 200 4400 200 {}
N 4000 280 4000 300 {}
N 4000 300 4000 320 {}
N 4000 380 4000 400 {}
N 4200 280 4200 300 {}
N 3960 150 3880 150 {}
N 3960 200 3960 250 {}
N 3960 200 3880 200 {}
N 3960 50 3880 50 {}
N 3960 350 3880 350 {}
N 4160 50 4120 50 {}
N 4160 250 4120 250 {}
C {lab_pin.sym} 4000 0 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 4000 50 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 4000 150 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 4200 50 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 4200 0 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 4000 250 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 4000 350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 4200 250 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 4000 400 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 4200 300 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 4200 100 0 1 {name=l55 lab=pu}
C {lab_pin.sym} 4000 300 0 1 {name=l56 lab=m}
C {lab_pin.sym} 3880 200 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 3880 50 0 0 {name=l58 lab=a}
C {lab_pin.sym} 3880 150 0 0 {name=l85 lab=y}
C {lab_pin.sym} 3880 350 0 0 {name=l59 lab=a}
C {lab_pin.sym} 4120 50 0 0 {name=l60 lab=n2}
C {lab_pin.sym} 4120 250 0 0 {name=l61 lab=y}
C {lab_pin.sym} 0 900 0 1 {name=l62 lab=a}
C {lab_pin.sym} 0 960 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 200 900 0 1 {name=l64 lab=clkb}
C {lab_pin.sym} 200 960 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 400 900 0 1 {name=l66 lab=m}
C {lab_pin.sym} 400 960 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 600 900 0 1 {name=l68 lab=n1}
C {lab_pin.sym} 600 960 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 800 900 0 1 {name=l70 lab=n2}
C {lab_pin.sym} 800 960 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1000 900 0 1 {name=l72 lab=pu}
C {lab_pin.sym} 1000 960 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1200 900 0 1 {name=l74 lab=tap}
C {lab_pin.sym} 1200 960 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1400 900 0 1 {name=l76 lab=y}
C {lab_pin.sym} 1400 960 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1600 900 0 1 {name=l78 lab=y1}
C {lab_pin.sym} 1600 960 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1800 900 0 1 {name=l80 lab=y2}
C {lab_pin.sym} 1800 960 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2000 900 0 1 {name=l82 lab=yr}
C {lab_pin.sym} 2000 960 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2200 900 0 1 {name=l96 lab=delay1}
C {lab_pin.sym} 2200 960 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2400 900 0 1 {name=l98 lab=delay2}
C {lab_pin.sym} 2400 960 0 1 {name=l99 lab=vss}
T {wire load of each local net} 0 1000 0 0 0.15 0.15 {}
