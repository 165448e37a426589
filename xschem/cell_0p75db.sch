v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------
cell_0p75db.sch
0.75 dB switched T attenuation cell
----------------------------------------------------} -620 -700 0 0 0.3 0.3 {}
T {ports} -620 -560 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -590 -520 0 0 {name=p1 lab=in}
C {iopin.sym} -590 -490 0 0 {name=p2 lab=out}
C {ipin.sym} -590 -460 0 0 {name=p3 lab=se}
C {ipin.sym} -590 -430 0 0 {name=p4 lab=sh}
C {iopin.sym} -590 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -590 -370 0 0 {name=p6 lab=vss}
C {iopin.sym} -590 -340 0 0 {name=p7 lab=pw1}
C {iopin.sym} -590 -310 0 0 {name=p8 lab=dnw1}
C {iopin.sym} -590 -280 0 0 {name=p9 lab=pw2}
C {iopin.sym} -590 -250 0 0 {name=p10 lab=dnw2}
C {iopin.sym} -590 -220 0 0 {name=p11 lab=pw3}
C {iopin.sym} -590 -190 0 0 {name=p12 lab=dnw3}
T {series path} -320 -560 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_generic_m4.sym} -300 -440 0 0 {name=R1a
W=1
L=52.24
model=res_generic_m4
mult=1}
N -300 -470 -300 -490 {lab=in}
C {lab_pin.sym} -300 -490 0 0 {name=l1 sig_type=std_logic lab=in}
N -300 -410 -300 -390 {lab=tee}
C {lab_pin.sym} -300 -390 0 0 {name=l2 sig_type=std_logic lab=tee}
C {sky130_fd_pr/res_generic_m4.sym} -60 -440 0 0 {name=R1b
W=1
L=52.24
model=res_generic_m4
mult=1}
N -60 -470 -60 -490 {lab=tee}
C {lab_pin.sym} -60 -490 0 0 {name=l3 sig_type=std_logic lab=tee}
N -60 -410 -60 -390 {lab=out}
C {lab_pin.sym} -60 -390 0 0 {name=l4 sig_type=std_logic lab=out}
T {R1a, R1b: 2.49 ohm metal-4 straps, 1 um
wide for 45 mA rms at +20 dBm. In the
line's metal, so no via is in series.
Poly arms this low would be mostly heads.} -320 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=M1
L=0.15
W=165
nf=33
mult=1
ad=24.65
pd=179.9
as=24.65
ps=179.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 -470 220 -490 {lab=in_strap}
C {lab_pin.sym} 220 -490 0 1 {name=l5 sig_type=std_logic lab=in_strap}
C {lab_pin.sym} 180 -440 0 0 {name=l6 sig_type=std_logic lab=g1}
N 220 -410 220 -390 {lab=out}
C {lab_pin.sym} 220 -390 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -440 0 1 {name=l8 sig_type=std_logic lab=pw1}
T {M1: 33 x 5 um. Ron of 4.7 ohm across
5.0 ohm of arms, about 0.21 dB of
reference loss.} 180 -365 0 0 0.2 0.2 {}
T {shunt arm} -320 -260 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_5p73.sym} -300 -160 0 0 {name=R2
L=5.28
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -300 -190 -300 -210 {lab=tee}
C {lab_pin.sym} -300 -210 0 0 {name=l11 sig_type=std_logic lab=tee}
N -300 -130 -300 -110 {lab=arm}
C {lab_pin.sym} -300 -110 0 0 {name=l12 sig_type=std_logic lab=arm}
C {lab_pin.sym} -320 -160 0 0 {name=l9 sig_type=std_logic lab=vss}
T {R2: 372.3 ohm, one segment whose model
carries its heads. With about 33 ohm of
stack Ron it sets the step.} -320 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -160 0 0 {name=Cph model=cap_mim_m3_1 W=3.21 L=10.03 MF=1 spiceprefix=X}
N -60 -190 -60 -210 {lab=tee}
C {lab_pin.sym} -60 -210 0 1 {name=l13 sig_type=std_logic lab=tee}
N -60 -130 -60 -110 {lab=arm}
C {lab_pin.sym} -60 -110 0 1 {name=l14 sig_type=std_logic lab=arm}
T {Cph: 68 fF. Gives the attenuation
state the lag that the off stack
gives the reference state, and a little
more to offset the larger cells' phase advance.} -80 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M2
L=0.15
W=45
nf=9
mult=1
ad=7.25
pd=52.9
as=7.25
ps=52.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 -190 220 -210 {lab=arm}
C {lab_pin.sym} 220 -210 0 1 {name=l15 sig_type=std_logic lab=arm}
C {lab_pin.sym} 180 -160 0 0 {name=l16 sig_type=std_logic lab=g2}
N 220 -130 220 -110 {lab=stack}
C {lab_pin.sym} 220 -110 0 1 {name=l17 sig_type=std_logic lab=stack}
C {lab_pin.sym} 220 -160 0 1 {name=l18 sig_type=std_logic lab=pw2}
T {M2: 9 x 5 um. Stack Ron about 33 ohm,
10% of R2.} 180 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -160 0 0 {name=Ctop model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
N 480 -190 480 -210 {lab=arm}
C {lab_pin.sym} 480 -210 0 1 {name=l19 sig_type=std_logic lab=arm}
N 480 -130 480 -110 {lab=stack}
C {lab_pin.sym} 480 -110 0 1 {name=l20 sig_type=std_logic lab=stack}
T {Ctop: 13 fF. Trims the off-stack
split at +10 dBm.} 460 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M3
L=0.15
W=45
nf=9
mult=1
ad=7.25
pd=52.9
as=7.25
ps=52.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 10 220 -10 {lab=stack}
C {lab_pin.sym} 220 -10 0 1 {name=l21 sig_type=std_logic lab=stack}
C {lab_pin.sym} 180 40 0 0 {name=l22 sig_type=std_logic lab=g3}
N 220 70 220 90 {lab=vss_strap}
C {lab_pin.sym} 220 90 0 1 {name=l23 sig_type=std_logic lab=vss_strap}
C {lab_pin.sym} 220 40 0 1 {name=l24 sig_type=std_logic lab=pw3}
T {M3: 9 x 5 um, as M2.} 180 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 40 0 0 {name=Rmid
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 480 10 480 -10 {lab=vss}
C {lab_pin.sym} 480 -10 0 0 {name=l25 sig_type=std_logic lab=vss}
N 480 70 480 90 {lab=stack}
C {lab_pin.sym} 480 90 0 0 {name=l26 sig_type=std_logic lab=stack}
C {lab_pin.sym} 460 40 0 0 {name=l27 sig_type=std_logic lab=vss}
T {Rmid: 37 k holds the stack
node at 0 V.} 460 115 0 0 0.2 0.2 {}
T {gate, body and island bias} -320 200 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -300 320 0 0 {name=Rg1
L=1.8
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N -300 290 -300 270 {lab=se}
C {lab_pin.sym} -300 270 0 0 {name=l32 sig_type=std_logic lab=se}
N -300 350 -300 370 {lab=g1}
C {lab_pin.sym} -300 370 0 0 {name=l33 sig_type=std_logic lab=g1}
C {lab_pin.sym} -320 320 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -130 320 0 0 {name=Rg2
L=3.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N -130 290 -130 270 {lab=sh}
C {lab_pin.sym} -130 270 0 0 {name=l35 sig_type=std_logic lab=sh}
N -130 350 -130 370 {lab=g2}
C {lab_pin.sym} -130 370 0 0 {name=l36 sig_type=std_logic lab=g2}
C {lab_pin.sym} -150 320 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 320 0 0 {name=Rg3
L=3.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 40 290 40 270 {lab=sh}
C {lab_pin.sym} 40 270 0 0 {name=l38 sig_type=std_logic lab=sh}
N 40 350 40 370 {lab=g3}
C {lab_pin.sym} 40 370 0 0 {name=l39 sig_type=std_logic lab=g3}
C {lab_pin.sym} 20 320 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 210 320 0 0 {name=Rb1
L=1.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 210 290 210 270 {lab=vss}
C {lab_pin.sym} 210 270 0 0 {name=l41 sig_type=std_logic lab=vss}
N 210 350 210 370 {lab=pw1}
C {lab_pin.sym} 210 370 0 0 {name=l42 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 190 320 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 320 0 0 {name=Rb2
L=3.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 380 290 380 270 {lab=vss}
C {lab_pin.sym} 380 270 0 0 {name=l44 sig_type=std_logic lab=vss}
N 380 350 380 370 {lab=pw2}
C {lab_pin.sym} 380 370 0 0 {name=l45 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 360 320 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 550 320 0 0 {name=Rb3
L=3.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 550 290 550 270 {lab=vss}
C {lab_pin.sym} 550 270 0 0 {name=l47 sig_type=std_logic lab=vss}
N 550 350 550 370 {lab=pw3}
C {lab_pin.sym} 550 370 0 0 {name=l48 sig_type=std_logic lab=pw3}
C {lab_pin.sym} 530 320 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 320 0 0 {name=Rdnw1
L=4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 720 290 720 270 {lab=vdd}
C {lab_pin.sym} 720 270 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 720 350 720 370 {lab=dnw1}
C {lab_pin.sym} 720 370 0 0 {name=l51 sig_type=std_logic lab=dnw1}
C {lab_pin.sym} 700 320 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 890 320 0 0 {name=Rdnw2
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 890 290 890 270 {lab=vdd}
C {lab_pin.sym} 890 270 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 890 350 890 370 {lab=dnw2}
C {lab_pin.sym} 890 370 0 0 {name=l54 sig_type=std_logic lab=dnw2}
C {lab_pin.sym} 870 320 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1060 320 0 0 {name=Rdnw3
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 1060 290 1060 270 {lab=vdd}
C {lab_pin.sym} 1060 270 0 0 {name=l56 sig_type=std_logic lab=vdd}
N 1060 350 1060 370 {lab=dnw3}
C {lab_pin.sym} 1060 370 0 0 {name=l57 sig_type=std_logic lab=dnw3}
C {lab_pin.sym} 1040 320 0 0 {name=l58 sig_type=std_logic lab=vss}
T {Rg1 13 k is over 100 times the reactance of the on gate of M1 at 2.7 GHz.
The gate, body and island resistors were set for time constants under 6 ns at the first, larger switches, and the time constants shrank with them.
The pw2dn and ps2dn diodes of each island are placed one level up, in crustep_rf.} -320 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 1460 -350 0 0 {name=RWB W=4 L=4 model=res_generic_m4 mult=1}
C {lab_pin.sym} 1460 -380 0 0 {name=l_rwb_p sig_type=std_logic lab=in}
C {lab_pin.sym} 1460 -320 0 0 {name=l_rwb_m sig_type=std_logic lab=in_strap}
T {RWB: drawn metal-4 strap from the line
to M1, 4 by 4 um (0.05 ohm). The other
branch metal is not in the netlist.} 1500 -380 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_generic_m4.sym} 1460 50 0 0 {name=RWS W=4 L=17 model=res_generic_m4 mult=1}
C {lab_pin.sym} 1460 20 0 0 {name=l_rws_p sig_type=std_logic lab=vss_strap}
C {lab_pin.sym} 1460 80 0 0 {name=l_rws_m sig_type=std_logic lab=vss}
T {RWS: drawn metal-4 strap from M3 to the
vss rail, 4 by 17 um (0.2 ohm).} 1500 20 0 0 0.20 0.20 {}
