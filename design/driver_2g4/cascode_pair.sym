v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=EP dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=VCB dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
T {INP} -95 -67 0 0 0.2 0.2 {}
T {INN} -95 -27 0 0 0.2 0.2 {}
T {EP} -95 13 0 0 0.2 0.2 {}
T {EN} -95 53 0 0 0.2 0.2 {}
T {VCB} 95 -67 0 1 0.2 0.2 {}
T {OUTP} 95 -27 0 1 0.2 0.2 {}
T {OUTN} 95 13 0 1 0.2 0.2 {}
T {VSS} 95 53 0 1 0.2 0.2 {}
T {@symname} -60 -95 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.2 0.2 {}
