v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 160 -60 160 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=ENB dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=FAST dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=IB dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=WE dir=inout}
B 5 -82.5 137.5 -77.5 142.5 {name=CD dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VBC dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=CASG_OUT dir=inout}
T {VDD} -55 -6 0 0 0.15 0.15 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
T {EN} -55 34 0 0 0.15 0.15 {}
T {ENB} -55 54 0 0 0.15 0.15 {}
T {FAST} -55 74 0 0 0.15 0.15 {}
T {IB} -55 94 0 0 0.15 0.15 {}
T {WE} -55 114 0 0 0.15 0.15 {}
T {CD} -55 134 0 0 0.15 0.15 {}
T {VBC} 55 -6 0 1 0.15 0.15 {}
T {CASG_OUT} 55 14 0 1 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
