v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_cref: the 10 pF reference capacitor, eight equal cap_mim_m3_1 units in parallel,
bottom plate (metal 3, c1) to vss, top plate (metal 4, c0) to top. The kit's MIM model has
no plate parasitic, so the measured value is the area term alone: 2 fF/um2 x (W + 0.15)(L + 0.15).} 0 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=top}
C {devices/iopin.sym} -200 -140 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -150 0 0 {name=XC[7:0] model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l1 lab=top}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l2 lab=vss}
T {Eight 24.85 x 24.85 um units: 2 fF/um2 x 25.0 x 25.0 um = 1.25 pF each, 10.00 pF in all.
Units stay under the 30 um side that the kit's MIM generator draws, are drawn as separate instances
(each its own mismatch draw, as in layout), and can be laid out as a 2 x 4 array.} 140 -190 0 0 0.2 0.2 {}
