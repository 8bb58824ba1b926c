v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -30 -80 -30 -45 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -32.5 -82.5 -27.5 -77.5 {name=vbp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vbpc dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vbnc dir=in}
T {@name} 10 -60 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {in} -55 -10 0 0 0.15 0.15 {}
T {out} 35 -10 0 0 0.15 0.15 {}
T {vbp} -28 -75 0 0 0.15 0.15 {}
T {vbpc} -55 -50 0 0 0.15 0.15 {}
T {vbnc} -55 30 0 0 0.15 0.15 {}
