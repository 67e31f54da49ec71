v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tblock: test block, Y pair fed by a 1:2 mirror, 5 pF on OUTA} -60 -120 0 0 0.4 0.4 {}
C {ypair4.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=OUTA}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=OUTB}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=INP}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=INN}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} -60 100 0 0 {name=l6 lab=VSS}
C {nmir12.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 340 20 0 0 {name=l8 lab=TAIL}
C {lab_pin.sym} 340 40 0 0 {name=l9 lab=VSS}
C {cap5p.sym} 400 200 0 0 {name=x3}
C {lab_pin.sym} 340 200 0 0 {name=l10 lab=OUTA}
C {lab_pin.sym} 340 220 0 0 {name=l11 lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -300 30 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 60 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 90 0 0 {name=p4 lab=OUTA}
C {iopin.sym} -300 120 0 0 {name=p5 lab=OUTB}
C {iopin.sym} -300 150 0 0 {name=p6 lab=TAIL}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VSS}
