v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ptat_bias.sch    PTAT bias cell, delta-VBE reference
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -250 {lab=VCC}
N 20 -200 90 -200 {lab=VCC}
N -20 -200 -40 -200 {lab=VBP}
N 20 30 20 50 {lab=VSS}
N 20 0 40 0 {lab=VSS}
N -20 0 -40 0 {lab=NA}
N -40 0 -40 -55 {lab=NA}
N -40 -55 20 -55 {lab=NA}
N 20 -170 20 -55 {lab=NA}
N 20 -55 20 -30 {lab=NA}
N 320 -230 320 -250 {lab=VCC}
N 320 -200 390 -200 {lab=VCC}
N 280 -200 260 -200 {lab=VBP}
N 260 -200 260 -150 {lab=VBP}
N 260 -150 320 -150 {lab=VBP}
N 320 -170 320 -150 {lab=VBP}
N 320 -150 320 -120 {lab=VBP}
N 320 -60 320 -20 {lab=NC}
N 280 40 260 40 {lab=NA}
N 320 40 340 40 {lab=VSS}
N 320 10 320 -20 {lab=NC}
N 320 70 320 90 {lab=NE1}
N 320 150 320 170 {lab=NE}
N 460 40 440 40 {lab=NA}
N 500 40 520 40 {lab=VSS}
N 500 10 500 -20 {lab=NC}
N 500 70 500 90 {lab=NE2}
N 500 150 500 170 {lab=NE}
N 640 40 620 40 {lab=NA}
N 680 40 700 40 {lab=VSS}
N 680 10 680 -20 {lab=NC}
N 680 70 680 90 {lab=NE3}
N 680 150 680 170 {lab=NE}
N 820 40 800 40 {lab=NA}
N 860 40 880 40 {lab=VSS}
N 860 10 860 -20 {lab=NC}
N 860 70 860 90 {lab=NE4}
N 860 150 860 170 {lab=NE}
N 1000 40 980 40 {lab=NA}
N 1040 40 1060 40 {lab=VSS}
N 1040 10 1040 -20 {lab=NC}
N 1040 70 1040 90 {lab=NE5}
N 1040 150 1040 170 {lab=NE}
N 1180 40 1160 40 {lab=NA}
N 1220 40 1240 40 {lab=VSS}
N 1220 10 1220 -20 {lab=NC}
N 1220 70 1220 90 {lab=NE6}
N 1220 150 1220 170 {lab=NE}
N 1360 40 1340 40 {lab=NA}
N 1400 40 1420 40 {lab=VSS}
N 1400 10 1400 -20 {lab=NC}
N 1400 70 1400 90 {lab=NE7}
N 1400 150 1400 170 {lab=NE}
N 1540 40 1520 40 {lab=NA}
N 1580 40 1600 40 {lab=VSS}
N 1580 10 1580 -20 {lab=NC}
N 1580 70 1580 90 {lab=NE8}
N 1580 150 1580 170 {lab=NE}
N 320 -20 500 -20 {lab=NC}
N 500 -20 680 -20 {lab=NC}
N 680 -20 860 -20 {lab=NC}
N 860 -20 1040 -20 {lab=NC}
N 1040 -20 1220 -20 {lab=NC}
N 1220 -20 1400 -20 {lab=NC}
N 1400 -20 1580 -20 {lab=NC}
N 1580 -20 1640 -20 {lab=NC}
N 320 170 500 170 {lab=NE}
N 500 170 680 170 {lab=NE}
N 680 170 860 170 {lab=NE}
N 860 170 1040 170 {lab=NE}
N 1040 170 1220 170 {lab=NE}
N 1220 170 1400 170 {lab=NE}
N 1400 170 1580 170 {lab=NE}
N 1580 170 1640 170 {lab=NE}
N 320 170 320 220 {lab=NE}
N 320 280 320 300 {lab=VSS}
N 1880 -230 1880 -250 {lab=VCC}
N 1880 -200 1950 -200 {lab=VCC}
N 1840 -200 1820 -200 {lab=VBP}
N 1880 30 1880 50 {lab=VSS}
N 1880 0 1900 0 {lab=VSS}
N 1840 0 1820 0 {lab=VBN}
N 1820 0 1820 -55 {lab=VBN}
N 1820 -55 1880 -55 {lab=VBN}
N 1880 -170 1880 -55 {lab=VBN}
N 1880 -55 1880 -30 {lab=VBN}
N 2480 -230 2480 -250 {lab=VCC}
N 2480 -200 2550 -200 {lab=VCC}
N 2440 -200 2420 -200 {lab=VSS}
N 2440 -60 2420 -60 {lab=VBB}
N 2480 -30 2480 -10 {lab=VSS}
N 2480 -60 2550 -60 {lab=VSS}
N 2480 -170 2480 -130 {lab=SU}
N 2480 -130 2480 -90 {lab=SU}
N 2480 -130 2600 -130 {lab=SU}
N 2600 -130 2600 -60 {lab=SU}
N 2600 -60 2640 -60 {lab=SU}
N 2680 -90 2680 -110 {lab=VBP}
N 2680 -30 2680 -10 {lab=VSS}
N 2680 -60 2750 -60 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPA
model=sg13_hv_pmos
spiceprefix=X
m=1
w=5u
l=1u
ng=1
}
C {lab_pin.sym} 20 -250 0 0 {name=p1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 90 -200 0 1 {name=p2 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -40 -200 0 0 {name=p3 sig_type=std_logic lab=VBP}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 50 0 0 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=p5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=p6 sig_type=std_logic lab=NA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPB
model=sg13_hv_pmos
spiceprefix=X
m=1
w=5u
l=1u
ng=1
}
C {lab_pin.sym} 320 -250 0 0 {name=p7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 390 -200 0 1 {name=p8 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 260 -200 0 0 {name=p9 sig_type=std_logic lab=VBP}
C {sg13g2_pr/rppd.sym} 320 -90 0 0 {name=RCAS
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=20e-6
b=0
}
C {sg13g2_pr/npn13G2.sym} 300 40 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 260 40 0 0 {name=p10 sig_type=std_logic lab=NA}
C {lab_pin.sym} 340 40 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 320 120 0 0 {name=RE1
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=4e-6
b=0
}
C {lab_pin.sym} 320 90 0 1 {name=p68 sig_type=std_logic lab=NE1}
C {sg13g2_pr/npn13G2.sym} 480 40 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 440 40 0 0 {name=p12 sig_type=std_logic lab=NA}
C {lab_pin.sym} 520 40 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 500 120 0 0 {name=RE2
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=4e-6
b=0
}
C {lab_pin.sym} 500 90 0 1 {name=p69 sig_type=std_logic lab=NE2}
C {sg13g2_pr/npn13G2.sym} 660 40 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 620 40 0 0 {name=p14 sig_type=std_logic lab=NA}
C {lab_pin.sym} 700 40 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 680 120 0 0 {name=RE3
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=4e-6
b=0
}
C {lab_pin.sym} 680 90 0 1 {name=p70 sig_type=std_logic lab=NE3}
C {sg13g2_pr/npn13G2.sym} 840 40 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 800 40 0 0 {name=p16 sig_type=std_logic lab=NA}
C {lab_pin.sym} 880 40 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 860 120 0 0 {name=RE4
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=4e-6
b=0
}
C {lab_pin.sym} 860 90 0 1 {name=p71 sig_type=std_logic lab=NE4}
C {sg13g2_pr/npn13G2.sym} 1020 40 0 0 {name=QB5
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 980 40 0 0 {name=p18 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1060 40 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1040 120 0 0 {name=RE5
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=4e-6
b=0
}
C {lab_pin.sym} 1040 90 0 1 {name=p72 sig_type=std_logic lab=NE5}
C {sg13g2_pr/npn13G2.sym} 1200 40 0 0 {name=QB6
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1160 40 0 0 {name=p20 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1240 40 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1220 120 0 0 {name=RE6
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=4e-6
b=0
}
C {lab_pin.sym} 1220 90 0 1 {name=p73 sig_type=std_logic lab=NE6}
C {sg13g2_pr/npn13G2.sym} 1380 40 0 0 {name=QB7
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1340 40 0 0 {name=p22 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1420 40 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=RE7
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=4e-6
b=0
}
C {lab_pin.sym} 1400 90 0 1 {name=p74 sig_type=std_logic lab=NE7}
C {sg13g2_pr/npn13G2.sym} 1560 40 0 0 {name=QB8
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1520 40 0 0 {name=p24 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1600 40 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1580 120 0 0 {name=RE8
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=4e-6
b=0
}
C {lab_pin.sym} 1580 90 0 1 {name=p75 sig_type=std_logic lab=NE8}
C {lab_pin.sym} 1640 -20 0 1 {name=p26 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1640 170 0 1 {name=p27 sig_type=std_logic lab=NE}
C {sg13g2_pr/rppd.sym} 320 250 0 0 {name=RP
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=40e-6
b=0
}
C {lab_pin.sym} 320 300 0 0 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -200 0 0 {name=MPC
model=sg13_hv_pmos
spiceprefix=X
m=1
w=24.15u
l=1u
ng=5
}
C {lab_pin.sym} 1880 -250 0 0 {name=p29 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1950 -200 0 1 {name=p30 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1820 -200 0 0 {name=p31 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 0 0 0 {name=MND
model=sg13_hv_nmos
spiceprefix=X
m=1
w=21u
l=2u
ng=4
}
C {lab_pin.sym} 1880 50 0 0 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 0 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=p34 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -200 0 0 {name=MPSU
model=sg13_hv_pmos
spiceprefix=X
m=1
w=0.3u
l=10u
ng=1
}
C {lab_pin.sym} 2480 -250 0 0 {name=p42 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2550 -200 0 1 {name=p43 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2420 -200 0 0 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 -60 0 0 {name=MNSU
model=sg13_hv_nmos
spiceprefix=X
m=1
w=2u
l=1u
ng=1
}
C {lab_pin.sym} 2420 -60 0 0 {name=p45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2480 -10 0 0 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2550 -60 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 -60 0 0 {name=MNST
model=sg13_hv_nmos
spiceprefix=X
m=1
w=2u
l=1u
ng=1
}
C {lab_pin.sym} 2600 -130 0 1 {name=p48 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2680 -110 0 0 {name=p49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2680 -10 0 0 {name=p50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2750 -60 0 1 {name=p51 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p52 lab=VCC}
C {iopin.sym} -300 -360 0 0 {name=p53 lab=VSS}
C {opin.sym} -300 -320 0 0 {name=p54 lab=VBP}
C {opin.sym} -300 -280 0 0 {name=p55 lab=VBN}
C {opin.sym} -300 -240 0 0 {name=p56 lab=VBB}
C {opin.sym} -300 -200 0 0 {name=p67 lab=VBW}
C {sg13g2_pr/rppd.sym} 2180 -150 0 0 {name=RBB
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=61.84e-6
b=0
}
C {lab_pin.sym} 2180 -180 0 0 {name=p35 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2180 -120 0 1 {name=p38 sig_type=std_logic lab=VBB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 0 0 0 {name=MNB
model=sg13_hv_nmos
spiceprefix=X
m=1
w=10.5u
l=2u
ng=2
}
C {lab_pin.sym} 2180 -30 0 1 {name=p36 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 2140 0 0 0 {name=p37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2180 30 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 0 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3020 -150 0 0 {name=RBW
model=rppd
spiceprefix=X
body=VSS
m=1
w=1e-6
l=87.59e-6
b=0
}
C {lab_pin.sym} 3020 -180 0 0 {name=p57 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3020 -120 0 1 {name=p60 sig_type=std_logic lab=VBW}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MNW
model=sg13_hv_nmos
spiceprefix=X
m=1
w=10.5u
l=2u
ng=2
}
C {lab_pin.sym} 3020 -30 0 1 {name=p58 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 2980 0 0 0 {name=p59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020 30 0 0 {name=p65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=p66 sig_type=std_logic lab=VSS}
