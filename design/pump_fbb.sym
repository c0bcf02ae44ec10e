v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 240 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=inout sim_pinnumber=1}
T {VIN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CK dir=inout sim_pinnumber=2}
T {CK} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CKB dir=inout sim_pinnumber=3}
T {CKB} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VOUT dir=inout sim_pinnumber=4}
T {VOUT} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=GND dir=inout sim_pinnumber=5}
T {GND} -75 74 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=V1 dir=inout sim_pinnumber=6}
T {V1} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=V2 dir=inout sim_pinnumber=7}
T {V2} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=V4 dir=inout sim_pinnumber=8}
T {V4} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=U1 dir=inout sim_pinnumber=9}
T {U1} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=D1 dir=inout sim_pinnumber=10}
T {D1} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=U2 dir=inout sim_pinnumber=11}
T {U2} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=D2 dir=inout sim_pinnumber=12}
T {D2} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=U3 dir=inout sim_pinnumber=13}
T {U3} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=D3 dir=inout sim_pinnumber=14}
T {D3} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=U4 dir=inout sim_pinnumber=15}
T {U4} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=D4 dir=inout sim_pinnumber=16}
T {D4} 75 194 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=VLOAD dir=inout sim_pinnumber=17}
T {VLOAD} 75 214 0 1 0.2 0.2 {}
T {@symname} -70 244 0 0 0.25 0.25 {}
T {@name} -70 -36 0 0 0.25 0.25 {}
