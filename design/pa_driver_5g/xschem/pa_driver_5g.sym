v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 0 -80 0 {}
L 4 80 40 120 40 {}
L 4 80 -40 120 -40 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RFIN dir=inout sim_pinnumber=1}
B 5 117.5 37.5 122.5 42.5 {name=RFOUT dir=inout sim_pinnumber=2}
B 5 117.5 -42.5 122.5 -37.5 {name=LC dir=inout sim_pinnumber=3}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=4}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=5}
T {@symname} -52.5 -38 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {RFIN} -75 -6 0 0 0.2 0.2 {}
T {RFOUT} 75 34 0 1 0.2 0.2 {}
T {LC} 75 -46 0 1 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
