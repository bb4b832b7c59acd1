v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lab1_ota in unity feedback, as the lab 1 benches connect it (benches/lab1_ota/op.sp): outp drives inn and cmsp, outn drives inp and cmsn (the CMFB sense ports tied to the outputs), 2 pF on each output, 20 uA into ibias, vcmref 0.9 V.} -400 -400 0 0 0.3 0.3 {}
N 0 -130 0 -100 {lab=vdd}
N 0 100 0 130 {lab=0}
N -60 -130 -60 -100 {lab=ibias}
N -160 -40 -120 -40 {lab=outn}
N -160 -20 -120 -20 {lab=outp}
N 120 -40 160 -40 {lab=outp}
N 120 -20 160 -20 {lab=outn}
N 120 20 160 20 {lab=outp}
N 120 40 160 40 {lab=outn}
N -160 40 -120 40 {lab=vcmref}
N 400 -60 400 -30 {lab=vdd}
N 400 30 400 60 {lab=0}
N 560 -60 560 -30 {lab=vdd}
N 560 30 560 60 {lab=ibias}
N 720 -60 720 -30 {lab=vcmref}
N 720 30 720 60 {lab=0}
N 880 -60 880 -30 {lab=outp}
N 880 30 880 60 {lab=0}
N 1040 -60 1040 -30 {lab=outn}
N 1040 30 1040 60 {lab=0}
C {devices/lab_pin.sym} 0 -130 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 130 1 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -60 -130 3 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -160 -40 0 0 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -160 -20 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 160 -40 2 0 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 160 -20 2 0 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 160 20 2 0 {name=l8 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 160 40 2 0 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -160 40 0 0 {name=l10 sig_type=std_logic lab=vcmref}
C {lab1_ota.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -60 3 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 60 1 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=Vdd value=1.8e0}
C {devices/lab_pin.sym} 560 -60 3 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 60 1 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/isource.sym} 560 0 0 0 {name=Ib value=2e-5}
C {devices/lab_pin.sym} 720 -60 3 0 {name=l15 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 720 60 1 0 {name=l16 sig_type=std_logic lab=0}
C {devices/vsource.sym} 720 0 0 0 {name=Vref value=9e-1}
C {devices/lab_pin.sym} 880 -60 3 0 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 60 1 0 {name=l18 sig_type=std_logic lab=0}
C {devices/capa.sym} 880 0 0 0 {name=Clp value=2e-12 m=1}
C {devices/lab_pin.sym} 1040 -60 3 0 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1040 60 1 0 {name=l20 sig_type=std_logic lab=0}
C {devices/capa.sym} 1040 0 0 0 {name=Cln value=2e-12 m=1}
C {devices/code_shown.sym} -400 200 0 0 {name=MODELS only_toplevel=true format="tcleval( @value )" value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt
.control
op
let vocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
let idd = -i(vdd)
print vocm vod idd
.endc"}
