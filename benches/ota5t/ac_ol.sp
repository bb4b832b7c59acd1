* ota5t bench ac_ol: open-loop AC. The loop is closed at DC through Lfb
* (so the op point is the unity-feedback one) and opened for AC by Cfb,
* which grounds inn above a few mHz. DC gain at 1 Hz, GBW at |A| = 1, and
* the open-loop phase there (a cross-check of the loop-gain probe's margin).
* ports: vdd vss ibias inp inn out
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vin inp 0 dc {{VCM}} ac 1
Lfb out inn 1e9
Cfb inn 0 1
Cl out 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.control
op
ac dec {{AC_PPD}} 1 10g
let mag = abs(v(out))
let gdb = vdb(out)
meas ac a0db find gdb at=1
meas ac ugf when mag=1 fall=1
let ph = 180/pi*cph(v(out))
let ph0 = ph[0]
meas ac phx find ph when mag=1 fall=1
echo "@@ dc_gain_db=$&a0db"
echo "@@ gbw_hz=$&ugf"
* the phase margin the open-loop phase gives (A(0) > 0: inp is the
* non-inverting input), unwrapped against the phase at 1 Hz
let turns = floor(ph0/360 + 0.5)
let pmol = 180 + (phx - 360*turns)
echo "@@ pm_ol_deg=$&pmol"
.endc
.end
