v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VOUT dir=inout sim_pinnumber=1}
T {VOUT} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VLOAD dir=inout sim_pinnumber=2}
T {VLOAD} 75 -6 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GND dir=inout sim_pinnumber=3}
T {GND} -75 34 0 0 0.2 0.2 {}
T {@symname} -70 64 0 0 0.25 0.25 {}
T {@name} -70 -36 0 0 0.25 0.25 {}
