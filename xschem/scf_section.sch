v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverting first-order section: C1 from vi to t1, C2 from vo to t2, CR1 switched from vi into x, CR2 from x to vo} -700 -700 0 0 0.3 0.3 {}
T {S1 and S6 close in p1, S2 and S5 in p1e, S3, S4, S7 and S8 in p2; transmission gates on the driven side, pfets on x, b and c} -700 -675 0 0 0.3 0.3 {}
T {join high joins the top plates t1 and t2 to x; preb low takes them to vcm during the preset; hold high joins x to vcm in the preset's p2} -700 -650 0 0 0.3 0.3 {}
T {The array is scf_caparray1 in scf_section1 and scf_caparray2 in scf_section2 (the Makefile writes both from this schematic)} -700 -625 0 0 0.3 0.3 {}
C {devices/iopin.sym} -900 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -440 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -900 -410 0 0 {name=p4 lab=vi}
C {devices/opin.sym} -900 -380 0 0 {name=p5 lab=vo}
C {devices/ipin.sym} -900 -350 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -900 -320 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} -900 -290 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -900 -260 0 0 {name=p9 lab=p1b}
C {devices/ipin.sym} -900 -230 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -900 -200 0 0 {name=p11 lab=p2b}
C {devices/ipin.sym} -900 -170 0 0 {name=p12 lab=p1e}
C {devices/ipin.sym} -900 -140 0 0 {name=p13 lab=p1eb}
C {devices/ipin.sym} -900 -110 0 0 {name=p14 lab=join}
C {devices/ipin.sym} -900 -80 0 0 {name=p15 lab=joinb}
C {devices/ipin.sym} -900 -20 0 0 {name=p17 lab=preb}
C {devices/ipin.sym} -900 10 0 0 {name=p18 lab=hold}
C {devices/ipin.sym} -900 40 0 0 {name=p19 lab=holdb}
C {devices/ipin.sym} -900 70 0 0 {name=p20 lab=az}
C {devices/ipin.sym} -900 100 0 0 {name=p21 lab=aze}
C {scf_caparray.sym} -400 0 0 0 {name=xarr}
C {devices/lab_pin.sym} -500 -60 0 0 {name=l1 lab=vi}
C {devices/lab_pin.sym} -500 60 0 0 {name=l2 lab=vo}
C {devices/lab_pin.sym} -300 -60 0 1 {name=l3 lab=t1}
C {devices/lab_pin.sym} -300 60 0 1 {name=l4 lab=t2}
C {devices/lab_pin.sym} -500 -20 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -300 -20 0 1 {name=l6 lab=b}
C {devices/lab_pin.sym} -300 20 0 1 {name=l7 lab=c}
C {devices/lab_pin.sym} -500 20 0 0 {name=l8 lab=d}
C {devices/lab_pin.sym} -400 100 0 0 {name=l9 lab=vss}
C {scf_opamp.sym} 700 0 0 0 {name=xamp}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 700 80 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 20 0 0 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 780 0 0 1 {name=l14 lab=vo}
C {devices/lab_pin.sym} 660 80 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 720 80 0 1 {name=l16 lab=pd}
C {devices/lab_pin.sym} 680 80 0 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l18 lab=az}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l19 lab=aze}
C {scf_tgate.sym} -100 -400 0 0 {name=xs1}
C {devices/lab_pin.sym} -160 -400 0 0 {name=l20 lab=vi}
C {devices/lab_pin.sym} -40 -400 0 1 {name=l21 lab=a}
C {devices/lab_pin.sym} -120 -360 0 0 {name=l22 lab=p1}
C {devices/lab_pin.sym} -120 -440 0 0 {name=l23 lab=p1b}
C {devices/lab_pin.sym} -80 -440 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -80 -360 0 1 {name=l25 lab=vss}
C {scf_tgate.sym} 150 -400 0 0 {name=xs3}
C {devices/lab_pin.sym} 90 -400 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 210 -400 0 1 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 130 -360 0 0 {name=l28 lab=p2}
C {devices/lab_pin.sym} 130 -440 0 0 {name=l29 lab=p2b}
C {devices/lab_pin.sym} 170 -440 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 170 -360 0 1 {name=l31 lab=vss}
C {scf_tgate.sym} 400 -400 0 0 {name=xs6}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l32 lab=d}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l33 lab=vo}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l34 lab=p1}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l35 lab=p1b}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l37 lab=vss}
C {scf_tgate.sym} 650 -400 0 0 {name=xs8}
C {devices/lab_pin.sym} 590 -400 0 0 {name=l38 lab=d}
C {devices/lab_pin.sym} 710 -400 0 1 {name=l39 lab=vcm}
C {devices/lab_pin.sym} 630 -360 0 0 {name=l40 lab=p2}
C {devices/lab_pin.sym} 630 -440 0 0 {name=l41 lab=p2b}
C {devices/lab_pin.sym} 670 -440 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 670 -360 0 1 {name=l43 lab=vss}
C {scf_xswitch_s2.sym} -100 300 0 0 {name=xs2}
C {devices/lab_pin.sym} -160 300 0 0 {name=l44 lab=x}
C {devices/lab_pin.sym} -40 300 0 1 {name=l45 lab=b}
C {devices/lab_pin.sym} -120 340 0 0 {name=l46 lab=p1eb}
C {devices/lab_pin.sym} -100 340 0 0 {name=l47 lab=p1e}
C {devices/lab_pin.sym} -80 260 0 1 {name=l48 lab=vdd}
C {scf_xswitch_s2.sym} 150 300 0 0 {name=xs5}
C {devices/lab_pin.sym} 90 300 0 0 {name=l49 lab=x}
C {devices/lab_pin.sym} 210 300 0 1 {name=l50 lab=c}
C {devices/lab_pin.sym} 130 340 0 0 {name=l51 lab=p1eb}
C {devices/lab_pin.sym} 150 340 0 0 {name=l52 lab=p1e}
C {devices/lab_pin.sym} 170 260 0 1 {name=l53 lab=vdd}
C {scf_xswitch.sym} 400 300 0 0 {name=xs4}
C {devices/lab_pin.sym} 340 300 0 0 {name=l54 lab=b}
C {devices/lab_pin.sym} 460 300 0 1 {name=l55 lab=vcm}
C {devices/lab_pin.sym} 380 340 0 0 {name=l56 lab=p2b}
C {devices/lab_pin.sym} 420 260 0 1 {name=l57 lab=vdd}
C {scf_xswitch.sym} 650 300 0 0 {name=xs7}
C {devices/lab_pin.sym} 590 300 0 0 {name=l58 lab=c}
C {devices/lab_pin.sym} 710 300 0 1 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 630 340 0 0 {name=l60 lab=p2b}
C {devices/lab_pin.sym} 670 260 0 1 {name=l61 lab=vdd}
C {scf_xswitch_top.sym} -100 550 0 0 {name=xt1}
C {devices/lab_pin.sym} -160 550 0 0 {name=l62 lab=x}
C {devices/lab_pin.sym} -40 550 0 1 {name=l63 lab=t1}
C {devices/lab_pin.sym} -120 590 0 0 {name=l64 lab=joinb}
C {devices/lab_pin.sym} -100 590 0 0 {name=l65 lab=join}
C {devices/lab_pin.sym} -80 510 0 1 {name=l66 lab=vdd}
C {scf_xswitch_top.sym} 150 550 0 0 {name=xt2}
C {devices/lab_pin.sym} 90 550 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} 210 550 0 1 {name=l68 lab=t2}
C {devices/lab_pin.sym} 130 590 0 0 {name=l69 lab=joinb}
C {devices/lab_pin.sym} 150 590 0 0 {name=l70 lab=join}
C {devices/lab_pin.sym} 170 510 0 1 {name=l71 lab=vdd}
C {scf_xswitch.sym} 400 550 0 0 {name=xv1}
C {devices/lab_pin.sym} 340 550 0 0 {name=l72 lab=t1}
C {devices/lab_pin.sym} 460 550 0 1 {name=l73 lab=vcm}
C {devices/lab_pin.sym} 380 590 0 0 {name=l74 lab=preb}
C {devices/lab_pin.sym} 420 510 0 1 {name=l75 lab=vdd}
C {scf_xswitch.sym} 650 550 0 0 {name=xv2}
C {devices/lab_pin.sym} 590 550 0 0 {name=l76 lab=t2}
C {devices/lab_pin.sym} 710 550 0 1 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 630 590 0 0 {name=l78 lab=preb}
C {devices/lab_pin.sym} 670 510 0 1 {name=l79 lab=vdd}
C {scf_xswitch_hold.sym} 900 550 0 0 {name=xh}
C {devices/lab_pin.sym} 840 550 0 0 {name=l80 lab=x}
C {devices/lab_pin.sym} 960 550 0 1 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 880 590 0 0 {name=l82 lab=holdb}
C {devices/lab_pin.sym} 900 590 0 0 {name=l83 lab=hold}
C {devices/lab_pin.sym} 920 510 0 1 {name=l84 lab=vdd}
