v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* readout_amp.sch  shunt-feedback readout amplifier, top sheet
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -500 0 -520 0 {lab=B1}
N -460 0 -440 0 {lab=VSS}
N -260 0 -280 0 {lab=B1}
N -220 0 -200 0 {lab=VSS}
N -460 -30 -460 -100 {lab=A1}
N -220 -30 -220 -100 {lab=A1}
N -460 30 -460 100 {lab=TAIL}
N -220 30 -220 100 {lab=TAIL}
N -460 100 -220 100 {lab=TAIL}
N -460 -190 -460 -210 {lab=VCC}
N -460 -130 -460 -100 {lab=A1}
N -220 -190 -220 -210 {lab=VCC}
N -260 -160 -280 -160 {lab=VBP}
N -220 -160 -150 -160 {lab=VCC}
N -220 -130 -220 -100 {lab=A1}
N -680 -100 -580 -100 {lab=A1}
N -580 -100 -460 -100 {lab=A1}
N -460 -100 -220 -100 {lab=A1}
N -580 -100 -580 -80 {lab=A1}
N -720 -100 -740 -100 {lab=VSS}
N -720 -220 -720 -240 {lab=VCC}
N -720 -160 -720 -145 {lab=C3}
N -720 -145 -720 -130 {lab=C3}
N -720 -145 -740 -145 {lab=C3}
N -680 60 -660 60 {lab=VBN}
N -720 90 -720 110 {lab=VSS}
N -720 60 -740 60 {lab=VSS}
N -720 -70 -720 -20 {lab=OUTN}
N -720 -20 -720 30 {lab=OUTN}
N -720 -20 -800 -20 {lab=OUTN}
N -1000 -430 -1000 -460 {lab=OUTN}
N -1000 -460 -800 -460 {lab=OUTN}
N -800 -460 -800 -430 {lab=OUTN}
N -800 -460 -740 -460 {lab=OUTN}
N -800 -370 -800 -340 {lab=INP}
N -800 -340 -1000 -340 {lab=INP}
N -1000 -370 -1000 -340 {lab=INP}
N -1000 -340 -1060 -340 {lab=INP}
N -1620 -30 -1620 -70 {lab=INP}
N -1620 30 -1620 70 {lab=B1}
N -1440 -30 -1440 -70 {lab=INP}
N -1440 30 -1440 70 {lab=B1}
N -1260 -30 -1260 -70 {lab=INP}
N -1260 30 -1260 70 {lab=B1}
N -1080 -30 -1080 -70 {lab=INP}
N -1080 30 -1080 70 {lab=B1}
N -1700 -70 -1620 -70 {lab=INP}
N -1620 -70 -1440 -70 {lab=INP}
N -1440 -70 -1260 -70 {lab=INP}
N -1260 -70 -1080 -70 {lab=INP}
N -1620 70 -1440 70 {lab=B1}
N -1440 70 -1260 70 {lab=B1}
N -1260 70 -1080 70 {lab=B1}
N -1080 70 -960 70 {lab=B1}
N -960 70 -900 70 {lab=B1}
N -960 -30 -960 -50 {lab=VBB}
N -960 30 -960 70 {lab=B1}
N 500 0 520 0 {lab=B2}
N 460 0 440 0 {lab=VSS}
N 260 0 280 0 {lab=B2}
N 220 0 200 0 {lab=VSS}
N 460 -30 460 -100 {lab=A2}
N 220 -30 220 -100 {lab=A2}
N 460 30 460 100 {lab=TAIL}
N 220 30 220 100 {lab=TAIL}
N 460 100 220 100 {lab=TAIL}
N 460 -190 460 -210 {lab=VCC}
N 460 -130 460 -100 {lab=A2}
N 220 -190 220 -210 {lab=VCC}
N 260 -160 280 -160 {lab=VBP}
N 220 -160 150 -160 {lab=VCC}
N 220 -130 220 -100 {lab=A2}
N 680 -100 580 -100 {lab=A2}
N 580 -100 460 -100 {lab=A2}
N 460 -100 220 -100 {lab=A2}
N 580 -100 580 -80 {lab=A2}
N 720 -100 740 -100 {lab=VSS}
N 720 -220 720 -240 {lab=VCC}
N 720 -160 720 -145 {lab=C4}
N 720 -145 720 -130 {lab=C4}
N 720 -145 740 -145 {lab=C4}
N 680 60 660 60 {lab=VBN}
N 720 90 720 110 {lab=VSS}
N 720 60 740 60 {lab=VSS}
N 720 -70 720 -20 {lab=OUTP}
N 720 -20 720 30 {lab=OUTP}
N 720 -20 800 -20 {lab=OUTP}
N 1000 -430 1000 -460 {lab=OUTP}
N 1000 -460 800 -460 {lab=OUTP}
N 800 -460 800 -430 {lab=OUTP}
N 800 -460 740 -460 {lab=OUTP}
N 800 -370 800 -340 {lab=INN}
N 800 -340 1000 -340 {lab=INN}
N 1000 -370 1000 -340 {lab=INN}
N 1000 -340 1060 -340 {lab=INN}
N 1620 -30 1620 -70 {lab=INN}
N 1620 30 1620 70 {lab=B2}
N 1440 -30 1440 -70 {lab=INN}
N 1440 30 1440 70 {lab=B2}
N 1260 -30 1260 -70 {lab=INN}
N 1260 30 1260 70 {lab=B2}
N 1080 -30 1080 -70 {lab=INN}
N 1080 30 1080 70 {lab=B2}
N 1700 -70 1620 -70 {lab=INN}
N 1620 -70 1440 -70 {lab=INN}
N 1440 -70 1260 -70 {lab=INN}
N 1260 -70 1080 -70 {lab=INN}
N 1620 70 1440 70 {lab=B2}
N 1440 70 1260 70 {lab=B2}
N 1260 70 1080 70 {lab=B2}
N 1080 70 960 70 {lab=B2}
N 960 70 900 70 {lab=B2}
N 960 -30 960 -50 {lab=VBB}
N 960 30 960 70 {lab=B2}
N -220 100 0 100 {lab=TAIL}
N 0 100 220 100 {lab=TAIL}
N 0 100 0 170 {lab=TAIL}
N -40 200 -60 200 {lab=VBN}
N 0 230 0 250 {lab=VSS}
N 0 200 20 200 {lab=VSS}
N -400 320 -400 300 {lab=VCC}
N -400 480 -400 500 {lab=VSS}
N -300 370 -280 370 {lab=VBP}
N -300 400 -280 400 {lab=VBN}
N -300 430 -280 430 {lab=VBB}
C {sg13g2_pr/npn13G2.sym} -480 0 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} -240 0 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -520 0 0 0 {name=p1 sig_type=std_logic lab=B1}
C {lab_pin.sym} -440 0 0 1 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 0 0 0 {name=p3 sig_type=std_logic lab=B1}
C {lab_pin.sym} -200 0 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -460 -160 0 0 {name=RA1
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=24.34e-6
b=0
}
C {lab_pin.sym} -460 -210 0 0 {name=p5 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -160 0 0 {name=MP1
model=sg13_hv_pmos
spiceprefix=X
m=1
w=25.5u
l=0.5u
ng=5
}
C {lab_pin.sym} -220 -210 0 1 {name=p6 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -280 -160 0 0 {name=p7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -150 -160 0 1 {name=p8 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -580 -80 0 0 {name=p9 sig_type=std_logic lab=A1}
C {sg13g2_pr/npn13G2.sym} -700 -100 0 1 {name=Q3
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} -740 -100 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -720 -190 0 0 {name=RC3
model=rppd
spiceprefix=X
body=VSS
m=1
w=2e-6
l=0.5e-6
b=0
}
C {lab_pin.sym} -720 -240 0 0 {name=p11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -740 -145 0 0 {name=p12 sig_type=std_logic lab=C3}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 60 0 1 {name=MN5
model=sg13_hv_nmos
spiceprefix=X
m=1
w=126u
l=2u
ng=24
}
C {lab_pin.sym} -660 60 0 1 {name=p13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -720 110 0 0 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -740 60 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {opin.sym} -800 -20 0 1 {name=p16 lab=OUTN}
C {sg13g2_pr/rppd.sym} -1000 -400 0 0 {name=RF1
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=1.85e-6
b=0
}
C {sg13g2_pr/cap_cmim.sym} -800 -400 0 0 {name=CF1
model=cap_cmim
spiceprefix=X
m=1
w=9e-6
l=9e-6
}
C {lab_pin.sym} -740 -460 0 1 {name=p17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -1060 -340 0 0 {name=p18 sig_type=std_logic lab=INP}
C {sg13g2_pr/cap_cmim.sym} -1620 0 0 0 {name=C1_1
model=cap_cmim
spiceprefix=X
m=1
w=72.98e-6
l=72.98e-6
}
C {sg13g2_pr/cap_cmim.sym} -1440 0 0 0 {name=C1_2
model=cap_cmim
spiceprefix=X
m=1
w=72.98e-6
l=72.98e-6
}
C {sg13g2_pr/cap_cmim.sym} -1260 0 0 0 {name=C1_3
model=cap_cmim
spiceprefix=X
m=1
w=72.98e-6
l=72.98e-6
}
C {sg13g2_pr/cap_cmim.sym} -1080 0 0 0 {name=C1_4
model=cap_cmim
spiceprefix=X
m=1
w=72.98e-6
l=72.98e-6
}
C {ipin.sym} -1700 -70 0 0 {name=p19 lab=INP}
C {lab_pin.sym} -900 70 0 1 {name=p20 sig_type=std_logic lab=B1}
C {sg13g2_pr/rhigh.sym} -960 0 0 0 {name=RB1
model=rhigh
spiceprefix=X
body=VSS
m=1
w=0.5e-6
l=18e-6
b=0
}
C {lab_pin.sym} -960 -50 0 0 {name=p21 sig_type=std_logic lab=VBB}
C {sg13g2_pr/npn13G2.sym} 480 0 0 1 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 240 0 0 1 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 0 0 1 {name=p22 sig_type=std_logic lab=B2}
C {lab_pin.sym} 440 0 0 0 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=p24 sig_type=std_logic lab=B2}
C {lab_pin.sym} 200 0 0 0 {name=p25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 460 -160 0 1 {name=RA2
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=24.34e-6
b=0
}
C {lab_pin.sym} 460 -210 0 1 {name=p26 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -160 0 1 {name=MP2
model=sg13_hv_pmos
spiceprefix=X
m=1
w=25.5u
l=0.5u
ng=5
}
C {lab_pin.sym} 220 -210 0 0 {name=p27 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 280 -160 0 1 {name=p28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 150 -160 0 0 {name=p29 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 580 -80 0 1 {name=p30 sig_type=std_logic lab=A2}
C {sg13g2_pr/npn13G2.sym} 700 -100 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 740 -100 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 720 -190 0 1 {name=RC4
model=rppd
spiceprefix=X
body=VSS
m=1
w=2e-6
l=0.5e-6
b=0
}
C {lab_pin.sym} 720 -240 0 1 {name=p32 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 740 -145 0 1 {name=p33 sig_type=std_logic lab=C4}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=MN6
model=sg13_hv_nmos
spiceprefix=X
m=1
w=126u
l=2u
ng=24
}
C {lab_pin.sym} 660 60 0 0 {name=p34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 110 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 60 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {opin.sym} 800 -20 0 0 {name=p37 lab=OUTP}
C {sg13g2_pr/rppd.sym} 1000 -400 0 1 {name=RF2
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=1.85e-6
b=0
}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 1 {name=CF2
model=cap_cmim
spiceprefix=X
m=1
w=9e-6
l=9e-6
}
C {lab_pin.sym} 740 -460 0 0 {name=p38 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 -340 0 1 {name=p39 sig_type=std_logic lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 1 {name=C2_1
model=cap_cmim
spiceprefix=X
m=1
w=72.98e-6
l=72.98e-6
}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 1 {name=C2_2
model=cap_cmim
spiceprefix=X
m=1
w=72.98e-6
l=72.98e-6
}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 1 {name=C2_3
model=cap_cmim
spiceprefix=X
m=1
w=72.98e-6
l=72.98e-6
}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 1 {name=C2_4
model=cap_cmim
spiceprefix=X
m=1
w=72.98e-6
l=72.98e-6
}
C {ipin.sym} 1700 -70 0 1 {name=p40 lab=INN}
C {lab_pin.sym} 900 70 0 0 {name=p41 sig_type=std_logic lab=B2}
C {sg13g2_pr/rhigh.sym} 960 0 0 1 {name=RB2
model=rhigh
spiceprefix=X
body=VSS
m=1
w=0.5e-6
l=18e-6
b=0
}
C {lab_pin.sym} 960 -50 0 1 {name=p42 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 0 100 0 0 {name=p43 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 200 0 0 {name=MN7
model=sg13_hv_nmos
spiceprefix=X
m=1
w=168u
l=2u
ng=32
}
C {lab_pin.sym} -60 200 0 0 {name=p44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 250 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {ptat_bias.sym} -400 400 0 0 {name=XBIAS}
C {lab_pin.sym} -400 300 0 0 {name=p47 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -400 500 0 0 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 370 0 1 {name=p49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 400 0 1 {name=p50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -280 430 0 1 {name=p51 sig_type=std_logic lab=VBB}
C {iopin.sym} -1680 -560 0 0 {name=p52 lab=VCC}
C {iopin.sym} -1680 -520 0 0 {name=p53 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -480 700 0 0 {name=QS1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -460 670 0 1 {name=p54 sig_type=std_logic lab=A1}
C {lab_pin.sym} -500 700 0 0 {name=p55 sig_type=std_logic lab=VBW}
C {lab_pin.sym} -460 730 0 1 {name=p56 sig_type=std_logic lab=ES1}
C {sg13g2_pr/rppd.sym} -380 790 0 0 {name=RS1
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=0.5e-6
b=0
}
C {lab_pin.sym} -380 760 0 0 {name=p63 sig_type=std_logic lab=ES1}
C {lab_pin.sym} -380 820 0 0 {name=p64 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -460 700 0 1 {name=p57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 700 0 0 {name=QS2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 670 0 1 {name=p58 sig_type=std_logic lab=A2}
C {lab_pin.sym} 460 700 0 0 {name=p59 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 500 730 0 1 {name=p60 sig_type=std_logic lab=ES2}
C {sg13g2_pr/rppd.sym} 580 790 0 0 {name=RS2
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=0.5e-6
b=0
}
C {lab_pin.sym} 580 760 0 0 {name=p65 sig_type=std_logic lab=ES2}
C {lab_pin.sym} 580 820 0 0 {name=p66 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 700 0 1 {name=p61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 450 0 1 {name=p62 sig_type=std_logic lab=VBW}
