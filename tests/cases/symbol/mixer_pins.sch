v {xschem version=3.4.7 file_version=1.2 Mixer symbol with every pin wired to a net of the pin's name
}
G {}
K {}
V {}
S {}
E {}
N -140 -40 -100 -40 {lab=RFP}
N -140 -20 -100 -20 {lab=RFN}
N -140 0 -100 0 {lab=LOP}
N -140 20 -100 20 {lab=LON}
N -140 40 -100 40 {lab=IBIAS}
N 100 -10 140 -10 {lab=IFP}
N 100 10 140 10 {lab=IFN}
N 0 -120 0 -80 {lab=VDD}
N 0 80 0 120 {lab=VSS}
C {mixer.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -140 -40 0 0 {name=p1 lab=RFP}
C {ipin.sym} -140 -20 0 0 {name=p2 lab=RFN}
C {ipin.sym} -140 0 0 0 {name=p3 lab=LOP}
C {ipin.sym} -140 20 0 0 {name=p4 lab=LON}
C {ipin.sym} -140 40 0 0 {name=p5 lab=IBIAS}
C {opin.sym} 140 -10 0 0 {name=p6 lab=IFP}
C {opin.sym} 140 10 0 0 {name=p7 lab=IFN}
C {iopin.sym} 0 -120 3 0 {name=p8 lab=VDD}
C {iopin.sym} 0 120 1 0 {name=p9 lab=VSS}
