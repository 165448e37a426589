v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------
driver.sch
Gate line driver, one inverter pair per line
----------------------------------------------------} -620 -720 0 0 0.35 0.35 {}
T {ports} -620 -560 0 0 0.3 0.3 {layer=4}
C {ipin.sym} -590 -520 0 0 {name=p1 lab=q3}
C {ipin.sym} -590 -490 0 0 {name=p2 lab=q2}
C {ipin.sym} -590 -460 0 0 {name=p3 lab=q1}
C {ipin.sym} -590 -430 0 0 {name=p4 lab=q0}
C {ipin.sym} -590 -400 0 0 {name=p5 lab=qn3}
C {ipin.sym} -590 -370 0 0 {name=p6 lab=qn2}
C {ipin.sym} -590 -340 0 0 {name=p7 lab=qn1}
C {ipin.sym} -590 -310 0 0 {name=p8 lab=qn0}
C {opin.sym} -590 -280 0 0 {name=p9 lab=sh3}
C {opin.sym} -590 -250 0 0 {name=p10 lab=sh2}
C {opin.sym} -590 -220 0 0 {name=p11 lab=sh1}
C {opin.sym} -590 -190 0 0 {name=p12 lab=sh0}
C {opin.sym} -590 -160 0 0 {name=p13 lab=se3}
C {opin.sym} -590 -130 0 0 {name=p14 lab=se2}
C {opin.sym} -590 -100 0 0 {name=p15 lab=se1}
C {opin.sym} -590 -70 0 0 {name=p16 lab=se0}
C {iopin.sym} -590 -40 0 0 {name=p17 lab=vdd}
C {iopin.sym} -590 -10 0 0 {name=p18 lab=vss}
T {shunt lines (q to sh)} -320 -560 0 0 0.3 0.3 {layer=4}
T {series lines (qn to se)} -320 40 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} -300 -460 0 0 {name=MPa_sh3
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 -490 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -460 0 0 {name=l2 sig_type=std_logic lab=q3}
C {lab_pin.sym} -280 -430 0 1 {name=l3 sig_type=std_logic lab=sh3_inv}
C {lab_pin.sym} -280 -460 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -360 0 0 {name=MNa_sh3
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -280 -390 -280 -410 {lab=sh3_inv}
C {lab_pin.sym} -280 -410 0 1 {name=l5 sig_type=std_logic lab=sh3_inv}
C {lab_pin.sym} -320 -360 0 0 {name=l6 sig_type=std_logic lab=q3}
N -280 -330 -280 -310 {lab=vss}
C {lab_pin.sym} -280 -310 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -360 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -460 0 0 {name=MPb_sh3
L=0.15
W=15
nf=3
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -80 -490 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -460 0 0 {name=l10 sig_type=std_logic lab=sh3_inv}
C {lab_pin.sym} -80 -430 0 1 {name=l11 sig_type=std_logic lab=sh3}
C {lab_pin.sym} -80 -460 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -360 0 0 {name=MNb_sh3
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -80 -390 -80 -410 {lab=sh3}
C {lab_pin.sym} -80 -410 0 1 {name=l13 sig_type=std_logic lab=sh3}
C {lab_pin.sym} -120 -360 0 0 {name=l14 sig_type=std_logic lab=sh3_inv}
N -80 -330 -80 -310 {lab=vss}
C {lab_pin.sym} -80 -310 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -360 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -460 0 0 {name=MPa_sh2
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 140 -490 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -460 0 0 {name=l18 sig_type=std_logic lab=q2}
C {lab_pin.sym} 140 -430 0 1 {name=l19 sig_type=std_logic lab=sh2_inv}
C {lab_pin.sym} 140 -460 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 -360 0 0 {name=MNa_sh2
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 140 -390 140 -410 {lab=sh2_inv}
C {lab_pin.sym} 140 -410 0 1 {name=l21 sig_type=std_logic lab=sh2_inv}
C {lab_pin.sym} 100 -360 0 0 {name=l22 sig_type=std_logic lab=q2}
N 140 -330 140 -310 {lab=vss}
C {lab_pin.sym} 140 -310 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -360 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -460 0 0 {name=MPb_sh2
L=0.15
W=15
nf=3
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 -490 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -460 0 0 {name=l26 sig_type=std_logic lab=sh2_inv}
C {lab_pin.sym} 340 -430 0 1 {name=l27 sig_type=std_logic lab=sh2}
C {lab_pin.sym} 340 -460 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 -360 0 0 {name=MNb_sh2
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 340 -390 340 -410 {lab=sh2}
C {lab_pin.sym} 340 -410 0 1 {name=l29 sig_type=std_logic lab=sh2}
C {lab_pin.sym} 300 -360 0 0 {name=l30 sig_type=std_logic lab=sh2_inv}
N 340 -330 340 -310 {lab=vss}
C {lab_pin.sym} 340 -310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -360 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -460 0 0 {name=MPa_sh1
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 -490 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -460 0 0 {name=l34 sig_type=std_logic lab=q1}
C {lab_pin.sym} 560 -430 0 1 {name=l35 sig_type=std_logic lab=sh1_inv}
C {lab_pin.sym} 560 -460 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 -360 0 0 {name=MNa_sh1
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 560 -390 560 -410 {lab=sh1_inv}
C {lab_pin.sym} 560 -410 0 1 {name=l37 sig_type=std_logic lab=sh1_inv}
C {lab_pin.sym} 520 -360 0 0 {name=l38 sig_type=std_logic lab=q1}
N 560 -330 560 -310 {lab=vss}
C {lab_pin.sym} 560 -310 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -360 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -460 0 0 {name=MPb_sh1
L=0.15
W=15
nf=3
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 760 -490 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -460 0 0 {name=l42 sig_type=std_logic lab=sh1_inv}
C {lab_pin.sym} 760 -430 0 1 {name=l43 sig_type=std_logic lab=sh1}
C {lab_pin.sym} 760 -460 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 -360 0 0 {name=MNb_sh1
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 760 -390 760 -410 {lab=sh1}
C {lab_pin.sym} 760 -410 0 1 {name=l45 sig_type=std_logic lab=sh1}
C {lab_pin.sym} 720 -360 0 0 {name=l46 sig_type=std_logic lab=sh1_inv}
N 760 -330 760 -310 {lab=vss}
C {lab_pin.sym} 760 -310 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -360 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -460 0 0 {name=MPa_sh0
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 -490 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -460 0 0 {name=l50 sig_type=std_logic lab=q0}
C {lab_pin.sym} 980 -430 0 1 {name=l51 sig_type=std_logic lab=sh0_inv}
C {lab_pin.sym} 980 -460 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -360 0 0 {name=MNa_sh0
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 980 -390 980 -410 {lab=sh0_inv}
C {lab_pin.sym} 980 -410 0 1 {name=l53 sig_type=std_logic lab=sh0_inv}
C {lab_pin.sym} 940 -360 0 0 {name=l54 sig_type=std_logic lab=q0}
N 980 -330 980 -310 {lab=vss}
C {lab_pin.sym} 980 -310 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -360 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -460 0 0 {name=MPb_sh0
L=0.15
W=15
nf=3
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1180 -490 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -460 0 0 {name=l58 sig_type=std_logic lab=sh0_inv}
C {lab_pin.sym} 1180 -430 0 1 {name=l59 sig_type=std_logic lab=sh0}
C {lab_pin.sym} 1180 -460 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -360 0 0 {name=MNb_sh0
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1180 -390 1180 -410 {lab=sh0}
C {lab_pin.sym} 1180 -410 0 1 {name=l61 sig_type=std_logic lab=sh0}
C {lab_pin.sym} 1140 -360 0 0 {name=l62 sig_type=std_logic lab=sh0_inv}
N 1180 -330 1180 -310 {lab=vss}
C {lab_pin.sym} 1180 -310 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -360 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 140 0 0 {name=MPa_se3
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 110 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 140 0 0 {name=l66 sig_type=std_logic lab=qn3}
C {lab_pin.sym} -280 170 0 1 {name=l67 sig_type=std_logic lab=se3_inv}
C {lab_pin.sym} -280 140 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 240 0 0 {name=MNa_se3
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -280 210 -280 190 {lab=se3_inv}
C {lab_pin.sym} -280 190 0 1 {name=l69 sig_type=std_logic lab=se3_inv}
C {lab_pin.sym} -320 240 0 0 {name=l70 sig_type=std_logic lab=qn3}
N -280 270 -280 290 {lab=vss}
C {lab_pin.sym} -280 290 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 240 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 140 0 0 {name=MPb_se3
L=0.15
W=15
nf=3
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -80 110 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 140 0 0 {name=l74 sig_type=std_logic lab=se3_inv}
C {lab_pin.sym} -80 170 0 1 {name=l75 sig_type=std_logic lab=se3}
C {lab_pin.sym} -80 140 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 240 0 0 {name=MNb_se3
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -80 210 -80 190 {lab=se3}
C {lab_pin.sym} -80 190 0 1 {name=l77 sig_type=std_logic lab=se3}
C {lab_pin.sym} -120 240 0 0 {name=l78 sig_type=std_logic lab=se3_inv}
N -80 270 -80 290 {lab=vss}
C {lab_pin.sym} -80 290 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 240 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 140 0 0 {name=MPa_se2
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 140 110 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 140 0 0 {name=l82 sig_type=std_logic lab=qn2}
C {lab_pin.sym} 140 170 0 1 {name=l83 sig_type=std_logic lab=se2_inv}
C {lab_pin.sym} 140 140 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 240 0 0 {name=MNa_se2
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 140 210 140 190 {lab=se2_inv}
C {lab_pin.sym} 140 190 0 1 {name=l85 sig_type=std_logic lab=se2_inv}
C {lab_pin.sym} 100 240 0 0 {name=l86 sig_type=std_logic lab=qn2}
N 140 270 140 290 {lab=vss}
C {lab_pin.sym} 140 290 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 240 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MPb_se2
L=0.15
W=15
nf=3
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 140 0 0 {name=l90 sig_type=std_logic lab=se2_inv}
C {lab_pin.sym} 340 170 0 1 {name=l91 sig_type=std_logic lab=se2}
C {lab_pin.sym} 340 140 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=MNb_se2
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 340 210 340 190 {lab=se2}
C {lab_pin.sym} 340 190 0 1 {name=l93 sig_type=std_logic lab=se2}
C {lab_pin.sym} 300 240 0 0 {name=l94 sig_type=std_logic lab=se2_inv}
N 340 270 340 290 {lab=vss}
C {lab_pin.sym} 340 290 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 240 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 140 0 0 {name=MPa_se1
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 110 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 140 0 0 {name=l98 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 560 170 0 1 {name=l99 sig_type=std_logic lab=se1_inv}
C {lab_pin.sym} 560 140 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 240 0 0 {name=MNa_se1
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 560 210 560 190 {lab=se1_inv}
C {lab_pin.sym} 560 190 0 1 {name=l101 sig_type=std_logic lab=se1_inv}
C {lab_pin.sym} 520 240 0 0 {name=l102 sig_type=std_logic lab=qn1}
N 560 270 560 290 {lab=vss}
C {lab_pin.sym} 560 290 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 240 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 140 0 0 {name=MPb_se1
L=0.15
W=15
nf=3
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 760 110 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 140 0 0 {name=l106 sig_type=std_logic lab=se1_inv}
C {lab_pin.sym} 760 170 0 1 {name=l107 sig_type=std_logic lab=se1}
C {lab_pin.sym} 760 140 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 240 0 0 {name=MNb_se1
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 760 210 760 190 {lab=se1}
C {lab_pin.sym} 760 190 0 1 {name=l109 sig_type=std_logic lab=se1}
C {lab_pin.sym} 720 240 0 0 {name=l110 sig_type=std_logic lab=se1_inv}
N 760 270 760 290 {lab=vss}
C {lab_pin.sym} 760 290 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 240 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 140 0 0 {name=MPa_se0
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 110 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 140 0 0 {name=l114 sig_type=std_logic lab=qn0}
C {lab_pin.sym} 980 170 0 1 {name=l115 sig_type=std_logic lab=se0_inv}
C {lab_pin.sym} 980 140 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=MNa_se0
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 980 210 980 190 {lab=se0_inv}
C {lab_pin.sym} 980 190 0 1 {name=l117 sig_type=std_logic lab=se0_inv}
C {lab_pin.sym} 940 240 0 0 {name=l118 sig_type=std_logic lab=qn0}
N 980 270 980 290 {lab=vss}
C {lab_pin.sym} 980 290 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 140 0 0 {name=MPb_se0
L=0.15
W=15
nf=3
mult=1
ad=2.9
pd=21.16
as=2.9
ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1180 110 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 140 0 0 {name=l122 sig_type=std_logic lab=se0_inv}
C {lab_pin.sym} 1180 170 0 1 {name=l123 sig_type=std_logic lab=se0}
C {lab_pin.sym} 1180 140 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MNb_se0
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1180 210 1180 190 {lab=se0}
C {lab_pin.sym} 1180 190 0 1 {name=l125 sig_type=std_logic lab=se0}
C {lab_pin.sym} 1140 240 0 0 {name=l126 sig_type=std_logic lab=se0_inv}
N 1180 270 1180 290 {lab=vss}
C {lab_pin.sym} 1180 290 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 240 0 1 {name=l128 sig_type=std_logic lab=vss}
T {MPa, MNa: 2 um and 1 um. The first inverter only
drives the 19 um of second-stage gates, which keeps
the load on the converter output small.} -320 560 0 0 0.2 0.2 {}
T {MPb, MNb: 15 um (3 x 5 um) and 4 um. Their Ron stays below
300 ohm at ss_cold and ss_hot, under a tenth of a 4 k Rg, so the
line edge is about 0.15 ns and each gate settles through its own Rg.
The eight pairs are identical.} 100 560 0 0 0.2 0.2 {}
