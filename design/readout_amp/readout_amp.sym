v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* readout_amp.sym  readout amplifier symbol
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VCC dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {INP} -95 -26 0 0 0.2 0.2 {}
T {INN} -95 14 0 0 0.2 0.2 {}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
T {VCC} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 63 0 0 0.2 0.2 {}
T {@symname} -90 -55 0 0 0.3 0.3 {}
T {@name} -90 -75 0 0 0.25 0.25 {}
