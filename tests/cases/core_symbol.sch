v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {jaslna_core.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -100 0 0 {name=p1 lab=gin}
C {lab_pin.sym} 120 -100 0 1 {name=p2 lab=rfout}
C {lab_pin.sym} 0 -160 0 0 {name=p3 lab=vcc}
C {lab_pin.sym} 0 160 0 0 {name=p4 lab=vss}
C {lab_pin.sym} -120 -40 0 0 {name=p5 lab=iref}
C {lab_pin.sym} -120 -20 0 0 {name=p6 lab=pd}
C {lab_pin.sym} -120 0 0 0 {name=p7 lab=lowband}
C {lab_pin.sym} -120 20 0 0 {name=p8 lab=trim3}
C {lab_pin.sym} -120 40 0 0 {name=p9 lab=trim2}
C {lab_pin.sym} -120 60 0 0 {name=p10 lab=trim1}
C {lab_pin.sym} -120 80 0 0 {name=p11 lab=trim0}
C {lab_pin.sym} 120 20 0 1 {name=p12 lab=tap}
C {lab_pin.sym} 120 40 0 1 {name=p13 lab=vcc_rf}
