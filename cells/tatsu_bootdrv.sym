v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 -40 -70 -40 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=IN dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=INB dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=OUT dir=out}
B 5 87.5 17.5 92.5 22.5 {name=OUTB dir=out}
B 5 -42.5 -72.5 -37.5 -67.5 {name=RAIL dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {IN} -65 -26 0 0 0.2 0.2 {}
T {INB} -65 14 0 0 0.2 0.2 {}
T {OUT} 30 -26 0 0 0.2 0.2 {}
T {OUTB} 25 14 0 0 0.2 0.2 {}
T {RAIL} -55 -46 0 0 0.2 0.2 {}
T {VDD} 5 -46 0 0 0.2 0.2 {}
T {VSS} 5 30 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.2 0.2 {}
T {@name} 30 -70 0 0 0.2 0.2 {}
