v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 -100 -100 {}
L 4 100 -100 120 -100 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
B 4 -100 -140 100 140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=gin dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=rfout dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vcc dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=iref dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pd dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=lowband dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=trim3 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=trim2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=trim1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=trim0 dir=in}
B 5 117.5 17.5 122.5 22.5 {name=tap dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=vcc_rf dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -95 -135 0 0 0.25 0.25 {}
T {gin} -95 -107 0 0 0.2 0.2 {}
T {rfout} 95 -107 0 1 0.2 0.2 {}
T {vcc} 5 -137 0 0 0.2 0.2 {}
T {vss} 5 122 0 0 0.2 0.2 {}
T {iref} -95 -47 0 0 0.2 0.2 {}
T {pd} -95 -27 0 0 0.2 0.2 {}
T {lowband} -95 -7 0 0 0.2 0.2 {}
T {trim3} -95 13 0 0 0.2 0.2 {}
T {trim2} -95 33 0 0 0.2 0.2 {}
T {trim1} -95 53 0 0 0.2 0.2 {}
T {trim0} -95 73 0 0 0.2 0.2 {}
T {tap} 95 13 0 1 0.2 0.2 {}
T {vcc_rf} 95 33 0 1 0.2 0.2 {}
