v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ptat_bias.sym    PTAT bias cell symbol
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XBIAS"
}
V {}
S {}
E {}
L 4 -60 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -30 100 -30 {}
L 4 80 0 100 0 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=VBP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VBN dir=out}
B 5 97.5 27.5 102.5 32.5 {name=VBB dir=out}
B 5 97.5 47.5 102.5 52.5 {name=VBW dir=out}
T {VCC} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 43 0 0 0.2 0.2 {}
T {VBP} 75 -36 0 1 0.2 0.2 {}
T {VBN} 75 -6 0 1 0.2 0.2 {}
T {VBB} 75 24 0 1 0.2 0.2 {}
T {VBW} 75 44 0 1 0.2 0.2 {}
T {@symname} -50 -35 0 0 0.3 0.3 {}
T {@name} -50 -55 0 0 0.25 0.25 {}
