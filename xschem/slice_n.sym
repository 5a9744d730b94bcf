v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -60 -80 80 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 80 0 100 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=OUT dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=DUMP dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SW_OUT dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SW_DUMP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VCN dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {OUT} -40 -56 0 0 0.2 0.2 {hcenter=true}
T {DUMP} 40 -56 0 0 0.2 0.2 {hcenter=true}
T {SW_OUT} -75 -26 0 0 0.2 0.2 {}
T {SW_DUMP} -75 14 0 0 0.2 0.2 {}
T {VBN} -75 34 0 0 0.2 0.2 {}
T {VCN} -75 54 0 0 0.2 0.2 {}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -85 0 0 0.25 0.25 {}
