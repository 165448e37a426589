v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
cell_3db.sch
3 dB bridged-T attenuation cell
--------------------------------------------------------} -1400 -1350 0 0 0.40 0.40 {}
T {Ports} -1400 -1080 0 0 0.40 0.40 {}
L 4 -1400 -1055 -1150 -1055 {}
C {iopin.sym} -1300 -1000 0 0 {name=p_in lab=in}
C {iopin.sym} -1300 -960 0 0 {name=p_out lab=out}
C {ipin.sym} -1300 -920 0 0 {name=p_se lab=se}
C {ipin.sym} -1300 -880 0 0 {name=p_sh lab=sh}
C {iopin.sym} -1300 -840 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1300 -800 0 0 {name=p_vss lab=vss}
C {iopin.sym} -1300 -760 0 0 {name=p_pw1 lab=pw1}
C {iopin.sym} -1300 -720 0 0 {name=p_dnw1 lab=dnw1}
C {iopin.sym} -1300 -680 0 0 {name=p_pw2 lab=pw2}
C {iopin.sym} -1300 -640 0 0 {name=p_dnw2 lab=dnw2}
C {iopin.sym} -1300 -600 0 0 {name=p_pw3 lab=pw3}
C {iopin.sym} -1300 -560 0 0 {name=p_dnw3 lab=dnw3}
T {Bridged-T network} -950 -1080 0 0 0.40 0.40 {}
L 4 -950 -1055 1050 -1055 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 -950 0 0 {name=RA1 L=1.32 model=res_high_po_5p73 spiceprefix=X mult=3}
C {lab_pin.sym} -900 -980 3 0 {name=l_ra1_p sig_type=std_logic lab=in_heads}
C {lab_pin.sym} -900 -920 1 0 {name=l_ra1_m sig_type=std_logic lab=t}
C {lab_pin.sym} -920 -950 0 0 {name=l_ra1_b sig_type=std_logic lab=vss}
T {49.2 ohm arm, 3 x 1.32 um. Every step resistor
is res_high_po_5p73, whose model carries its
contact heads, in the fewest segments that
keep each 0.5 um or longer.} -860 -980 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -500 -950 0 0 {name=RA2 L=1.32 model=res_high_po_5p73 spiceprefix=X mult=3}
C {lab_pin.sym} -500 -980 3 0 {name=l_ra2_p sig_type=std_logic lab=t}
C {lab_pin.sym} -500 -920 1 0 {name=l_ra2_m sig_type=std_logic lab=out}
C {lab_pin.sym} -520 -950 0 0 {name=l_ra2_b sig_type=std_logic lab=vss}
T {As RA1} -460 -980 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -100 -950 0 0 {name=RB L=0.82 model=res_high_po_5p73 spiceprefix=X mult=5}
C {lab_pin.sym} -100 -980 3 0 {name=l_rb_p sig_type=std_logic lab=in_heads}
C {lab_pin.sym} -100 -920 1 0 {name=l_rb_m sig_type=std_logic lab=out}
C {lab_pin.sym} -120 -950 0 0 {name=l_rb_b sig_type=std_logic lab=vss}
T {23.9 ohm bridge, 5 x 0.82 um. Above the ideal
20.6 ohm to cover the reference-state loss,
less the loss that CPH adds.} -60 -980 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -950 0 0 {name=RS L=2.26 model=res_high_po_5p73 spiceprefix=X mult=2}
C {lab_pin.sym} 300 -980 3 0 {name=l_rs_p sig_type=std_logic lab=t}
C {lab_pin.sym} 300 -920 1 0 {name=l_rs_m sig_type=std_logic lab=a_heads}
C {lab_pin.sym} 280 -950 0 0 {name=l_rs_b sig_type=std_logic lab=vss}
T {100.4 ohm, 2 x 2.26 um, matched to the bridge,
less the 7.7 ohm stack and the CPH trim.} 340 -980 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -950 0 0 {name=CPH model=cap_mim_m3_1 W=8.59 L=8.59 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -980 3 0 {name=l9 sig_type=std_logic lab=t}
C {lab_pin.sym} 700 -920 1 0 {name=l10 sig_type=std_logic lab=a_heads}
T {150 fF. Gives the attenuation state the lag
that the off stack gives the reference state,
centred between the cap corners on the
extracted cascade.} 740 -980 0 0 0.20 0.20 {}
T {Switches} -950 -480 0 0 0.40 0.40 {}
L 4 -950 -455 650 -455 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -350 0 0 {name=M1 L=0.15 W=240 nf=48 mult=1 ad=34.8 as=36.25 pd=253.9 ps=264.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -380 0 1 {name=l17 sig_type=std_logic lab=in_strap}
C {lab_pin.sym} -920 -350 0 0 {name=l18 sig_type=std_logic lab=g1}
C {lab_pin.sym} -880 -320 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} -880 -350 0 1 {name=l20 sig_type=std_logic lab=pw1}
T {240 um (48 x 5 um), 2.7 ohm on.
Sets the reference-state loss.} -760 -380 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -350 0 0 {name=M2 L=0.15 W=210 nf=42 mult=1 ad=30.45 as=31.9 pd=222.2 ps=232.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -380 0 1 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} -520 -350 0 0 {name=l22 sig_type=std_logic lab=g2}
C {lab_pin.sym} -480 -320 0 1 {name=l23 sig_type=std_logic lab=m}
C {lab_pin.sym} -480 -350 0 1 {name=l24 sig_type=std_logic lab=pw2}
T {210 um (42 x 5 um), top of the shunt
stack. 1.6 times M3 so that the off
stack splits evenly.} -360 -380 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -350 0 0 {name=M3 L=0.15 W=135 nf=27 mult=1 ad=20.3 as=20.3 pd=148.1 ps=148.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -380 0 1 {name=l25 sig_type=std_logic lab=m}
C {lab_pin.sym} -120 -350 0 0 {name=l26 sig_type=std_logic lab=g3}
C {lab_pin.sym} -80 -320 0 1 {name=l27 sig_type=std_logic lab=vss_strap}
C {lab_pin.sym} -80 -350 0 1 {name=l28 sig_type=std_logic lab=pw3}
T {135 um (27 x 5 um). The stack is
7.7 ohm on, 8% of RS.} 40 -380 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -350 0 0 {name=RMID L=2.39 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -380 3 0 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 300 -320 1 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -350 0 0 {name=l31 sig_type=std_logic lab=vss}
T {17.4 k on the
stack middle} 340 -380 0 0 0.20 0.20 {}
T {Gate resistors} -950 -180 0 0 0.40 0.40 {}
L 4 -950 -155 250 -155 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -900 -50 0 0 {name=RG1 L=1.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -900 -80 3 0 {name=l32 sig_type=std_logic lab=se}
C {lab_pin.sym} -900 -20 1 0 {name=l33 sig_type=std_logic lab=g1}
C {lab_pin.sym} -920 -50 0 0 {name=l34 sig_type=std_logic lab=vss}
T {11.6 k. About 4 ns with the 0.37 pF
on gate, 70 times its reactance
at 2.7 GHz.} -860 -80 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -500 -50 0 0 {name=RG2 L=1.82 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -500 -80 3 0 {name=l35 sig_type=std_logic lab=sh}
C {lab_pin.sym} -500 -20 1 0 {name=l36 sig_type=std_logic lab=g2}
C {lab_pin.sym} -520 -50 0 0 {name=l37 sig_type=std_logic lab=vss}
T {13.2 k. About 4 ns with the 0.32 pF
on gate.} -460 -80 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -100 -50 0 0 {name=RG3 L=2.88 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -100 -80 3 0 {name=l38 sig_type=std_logic lab=sh}
C {lab_pin.sym} -100 -20 1 0 {name=l39 sig_type=std_logic lab=g3}
C {lab_pin.sym} -120 -50 0 0 {name=l40 sig_type=std_logic lab=vss}
T {21.0 k. About 4 ns with the 0.20 pF
on gate.} -60 -80 0 0 0.20 0.20 {}
T {Body resistors} -950 120 0 0 0.40 0.40 {}
L 4 -950 145 250 145 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -900 250 0 0 {name=RPW1 L=1.49 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -900 220 3 0 {name=l41 sig_type=std_logic lab=pw1}
C {lab_pin.sym} -900 280 1 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 250 0 0 {name=l43 sig_type=std_logic lab=vss}
T {10.8 k, under 7 ns with the
p-well} -860 220 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -500 250 0 0 {name=RPW2 L=1.68 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -500 220 3 0 {name=l44 sig_type=std_logic lab=pw2}
C {lab_pin.sym} -500 280 1 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 250 0 0 {name=l46 sig_type=std_logic lab=vss}
T {12.2 k, under 7 ns with the
p-well} -460 220 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -100 250 0 0 {name=RPW3 L=2.63 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -100 220 3 0 {name=l47 sig_type=std_logic lab=pw3}
C {lab_pin.sym} -100 280 1 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 250 0 0 {name=l49 sig_type=std_logic lab=vss}
T {19.2 k, under 7 ns with the
p-well} -60 220 0 0 0.20 0.20 {}
T {Island resistors} -950 420 0 0 0.40 0.40 {}
L 4 -950 445 250 445 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -900 550 0 0 {name=RDNW1 L=4.05 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -900 520 3 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 580 1 0 {name=l51 sig_type=std_logic lab=dnw1}
C {lab_pin.sym} -920 550 0 0 {name=l52 sig_type=std_logic lab=vss}
T {29.7 k, under 6.5 ns with the island.
Below 50 k so that it settles in
10 ns at ss.} -860 520 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -500 550 0 0 {name=RDNW2 L=4.44 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -500 520 3 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 580 1 0 {name=l54 sig_type=std_logic lab=dnw2}
C {lab_pin.sym} -520 550 0 0 {name=l55 sig_type=std_logic lab=vss}
T {32.5 k, under 6.5 ns with the
island} -460 520 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -100 550 0 0 {name=RDNW3 L=6.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -100 520 3 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 580 1 0 {name=l57 sig_type=std_logic lab=dnw3}
C {lab_pin.sym} -120 550 0 0 {name=l58 sig_type=std_logic lab=vss}
T {46.6 k, under 6.5 ns with the
island} -60 520 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_generic_m4.sym} 1100 -350 0 0 {name=RWB W=10 L=6.05 model=res_generic_m4 mult=1}
C {lab_pin.sym} 1100 -380 0 0 {name=l_rwb_p sig_type=std_logic lab=in}
C {lab_pin.sym} 1100 -320 0 0 {name=l_rwb_m sig_type=std_logic lab=in_strap}
T {Drawn metal-4 strap from the line to M1,
10 by 6.05 um (0.03 ohm)} 1140 -380 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_generic_m4.sym} 1100 50 0 0 {name=RWS W=10 L=13.41 model=res_generic_m4 mult=1}
C {lab_pin.sym} 1100 20 0 0 {name=l_rws_p sig_type=std_logic lab=vss_strap}
C {lab_pin.sym} 1100 80 0 0 {name=l_rws_m sig_type=std_logic lab=vss}
T {Drawn metal-4 strap from M3 to the vss
rail, 10 by 13.41 um (0.06 ohm).} 1140 20 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_generic_m5.sym} 1100 -750 0 0 {name=RWI W=8.5 L=24.445 model=res_generic_m5 mult=1}
C {lab_pin.sym} 1100 -780 0 0 {name=l_rwi_p sig_type=std_logic lab=in}
C {lab_pin.sym} 1100 -720 0 0 {name=l_rwi_m sig_type=std_logic lab=in_heads}
T {Drawn metal-5 route from the in stub back
over M1 to the heads of RA1 and RB (0.08 ohm)} 1140 -780 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_generic_m4.sym} 1100 -550 0 0 {name=RWA W=2.73 L=5.88 model=res_generic_m4 mult=1}
C {lab_pin.sym} 1100 -580 0 0 {name=l_rwa_p sig_type=std_logic lab=a_heads}
C {lab_pin.sym} 1100 -520 0 0 {name=l_rwa_m sig_type=std_logic lab=a}
T {Drawn metal-4 strip from the heads of RS
down to M2 (0.10 ohm)} 1140 -580 0 0 0.20 0.20 {}
