v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota5t: the reference five-transistor OTA of build/ota5t/ota5t.spice, drawn with the kit's xschem symbols. With the sky130 TT_MODELS code block. Netlisted by crates/checker/tests/hostile.rs.} -200 -460 0 0 0.3 0.3 {}
N 220 240 220 270 {lab=x}
N 140 300 180 300 {lab=inp}
N 220 330 220 360 {lab=tail}
N 220 300 260 300 {lab=vss}
N 460 240 460 270 {lab=out}
N 380 300 420 300 {lab=inn}
N 460 330 460 360 {lab=tail}
N 460 300 500 300 {lab=vss}
N 700 -60 700 -30 {lab=vdd}
N 620 0 660 0 {lab=x}
N 700 30 700 60 {lab=x}
N 700 0 740 0 {lab=vdd}
N 940 -60 940 -30 {lab=vdd}
N 860 0 900 0 {lab=x}
N 940 30 940 60 {lab=out}
N 940 0 980 0 {lab=vdd}
N 1180 240 1180 270 {lab=tail}
N 1100 300 1140 300 {lab=ibias}
N 1180 330 1180 360 {lab=vss}
N 1180 300 1220 300 {lab=vss}
N 1420 240 1420 270 {lab=ibias}
N 1340 300 1380 300 {lab=ibias}
N 1420 330 1420 360 {lab=vss}
N 1420 300 1460 300 {lab=vss}
N 1660 240 1660 270 {lab=vss}
N 1580 300 1620 300 {lab=vss}
N 1660 330 1660 360 {lab=vss}
N 1660 300 1700 300 {lab=vss}
N 1900 240 1900 270 {lab=vss}
N 1820 300 1860 300 {lab=vss}
N 1900 330 1900 360 {lab=vss}
N 1900 300 1940 300 {lab=vss}
C {devices/lab_pin.sym} 220 240 3 0 {name=p1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 140 300 0 0 {name=p2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 360 1 0 {name=p3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 300 2 0 {name=p4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M1
W=40
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 240 3 0 {name=p5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 300 0 0 {name=p6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 360 1 0 {name=p7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 300 2 0 {name=p8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=M2
W=40
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -60 3 0 {name=p9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=p10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 700 60 1 0 {name=p11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 740 0 2 0 {name=p12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=M3
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -60 3 0 {name=p13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=p14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 940 60 1 0 {name=p15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 0 2 0 {name=p16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=M4
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 240 3 0 {name=p17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 300 0 0 {name=p18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 360 1 0 {name=p19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 2 0 {name=p20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=M5
W=18
L=2
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 240 3 0 {name=p21 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1340 300 0 0 {name=p22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1420 360 1 0 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 300 2 0 {name=p24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M6
W=6
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 240 3 0 {name=p25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=p26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 360 1 0 {name=p27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 300 2 0 {name=p28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=MD1
W=10
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 240 3 0 {name=p29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=p30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 360 1 0 {name=p31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 300 2 0 {name=p32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 300 0 0 {name=MD2
W=10
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} -200 -300 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -200 -260 0 0 {name=p101 lab=vss}
C {devices/ipin.sym} -200 -220 0 0 {name=p102 lab=ibias}
C {devices/ipin.sym} -200 -180 0 0 {name=p103 lab=inp}
C {devices/ipin.sym} -200 -140 0 0 {name=p104 lab=inn}
C {devices/opin.sym} -200 -100 0 1 {name=p105 lab=out}
C {devices/code.sym} -200 0 0 0 {name=TT_MODELS
only_toplevel=true
format="tcleval( @value )"
value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt
"
spice_ignore=false}
