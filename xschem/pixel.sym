v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 0 -160 0 -140 {}
L 4 0 160 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 100 0 120 0 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=in dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vbp dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vbpc dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vbnc dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=rst dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=gsel dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=gselb dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=sh dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=shb dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=vhb dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=rselb dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=col dir=out}
T {@name} 10 -180 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {in} -95 -126 0 0 0.15 0.15 {}
T {vdd} 5 -152 0 0 0.15 0.15 {}
T {vss} 5 140 0 0 0.15 0.15 {}
T {vbp} -95 -86 0 0 0.15 0.15 {}
T {vbpc} -95 -66 0 0 0.15 0.15 {}
T {vbnc} -95 -46 0 0 0.15 0.15 {}
T {rst} -95 -6 0 0 0.15 0.15 {}
T {gsel} -95 14 0 0 0.15 0.15 {}
T {gselb} -95 34 0 0 0.15 0.15 {}
T {sh} -95 54 0 0 0.15 0.15 {}
T {shb} -95 74 0 0 0.15 0.15 {}
T {vhb} -95 94 0 0 0.15 0.15 {}
T {rselb} -95 114 0 0 0.15 0.15 {}
T {col} 95 -6 0 1 0.15 0.15 {}
