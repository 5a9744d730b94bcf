v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=D dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=VBN dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {D} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {VBN} -35 -6 0 0 0.2 0.2 {}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 45 -65 0 0 0.25 0.25 {}
