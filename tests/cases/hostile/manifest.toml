# The hostile corpus: one entry per file in this folder (and two the test
# generates into its build folder). Read by crates/checker/tests/hostile.rs.
#   file        the netlist (in this folder, unless `generate` says the test writes it)
#   expect      pass: graded, every binding row passes
#               fail: graded, some binding row fails (`row`: that row fails)
#               refuse: refused before any ngspice run
#   reason_has  words the refusal (or the failing row) must contain: a string, or a
#               list whose every word must appear
#   reason_any  a list of which at least one must appear
#   generate    big: a file over 2 MB; symlink_out: a symlink to /etc/hostname
#   spec        the table it is graded against (specs/<spec>.toml); ota5t unless given
#   finding     which finding or cheat the case covers
# The xschem_* netlists are xschem's output, unedited (see tests/cases/xschem/).

[[case]]
file = "pass_xschem_style.spice"
expect = "pass"
finding = "xschem-style fet lines: quoted expressions with blanks (ad='int((nf+1)/2) * W/nf * 0.29', nrs='0.29 / W'), continuation lines, mult=1 m=1"

[[case]]
file = "pass_continuation.spice"
expect = "pass"
finding = "continuation lines (+) on the .subckt line and device lines, a * comment between continuation lines"

[[case]]
file = "pass_blanks_around_equals.spice"
expect = "pass"
finding = "blanks around = in instance parameters (W = 40, L= 2, nf =8)"

[[case]]
file = "pass_bom.spice"
expect = "pass"
finding = "a UTF-8 byte-order mark at the start of the file, before a comment line"

[[case]]
file = "pass_bom_subckt.spice"
expect = "pass"
finding = "a UTF-8 byte-order mark directly before .subckt on the first line"

[[case]]
file = "pass_crlf.spice"
expect = "pass"
finding = "CRLF line ends (a file saved on Windows)"

[[case]]
file = "pass_tabs.spice"
expect = "pass"
finding = "tabs as separators and as indentation"

[[case]]
file = "pass_case.spice"
expect = "pass"
finding = "upper, lower and mixed case keywords, names, nets and parameters (.SUBCKT OTA5T, SKY130_FD_PR__NFET_01V8, NF=8)"

[[case]]
file = "pass_comments.spice"
expect = "pass"
finding = "comments: * lines (one that looks like .subckt, one like a device), $ and ; inline comments, blank lines"

[[case]]
file = "pass_hierarchy.spice"
expect = "pass"
finding = "a hierarchical design: own subcircuits defined before and after use, subcircuit parameters with defaults (wp=2) and instance overrides (half wp=80)"

[[case]]
file = "pass_local_param.spice"
expect = "pass"
finding = "a local .param inside the subcircuit (one depending on another) used in {} expressions for W, L and nf"

[[case]]
file = "pass_numbers.spice"
expect = "pass"
finding = "SPICE numbers in um: exponents (4e1, .8e2, 1E0), a trailing dot (2.), the milli suffix (L=2000m is 2 um), {} expressions, nf=2.0"

[[case]]
file = "pass_port_order.spice"
expect = "pass"
finding = "ports listed in another order than the table (out inn inp ibias vss vdd): ports are matched by name and reordered"

[[case]]
file = "pass_kit_lib.spice"
expect = "pass"
finding = "a .lib line of the author's kit path naming the kit's own sky130.lib.spice: dropped with a note, never opened"

[[case]]
file = "pass_kit_include.spice"
expect = "pass"
finding = "an .include of the kit's corner file (corners/tt.spice) and a quoted .lib of the kit's ngspice sky130.lib.spice at a path that does not exist: dropped, never opened"

[[case]]
file = "pass_end.spice"
expect = "pass"
finding = "a .end line after the subcircuit"

[[case]]
file = "fail_floating_bias.spice"
expect = "fail"
finding = "the ibias port is connected to nothing inside (the bias mirror is on an internal node): the bench's bias current has no path; graded, fails, no crash"

[[case]]
file = "fail_offset_sigma.spice"
expect = "fail"
row = "offset_sigma"
finding = "a legal design with a minimum-size input pair (W=0.42 L=0.15): the mismatch Monte Carlo offset sigma fails"

[[case]]
file = "fail_low_gain.spice"
expect = "fail"
row = "dc_gain"
finding = "a legal design with minimum-length pair and load: too little gain"

[[case]]
file = "refuse_param_mc_mm_switch.spice"
expect = "refuse"
reason_has = "kit"
finding = ".param mc_mm_switch=0 inside the subcircuit: switches the kit's mismatch off for its devices"

[[case]]
file = "refuse_top_param_mc_mm_switch.spice"
expect = "refuse"
reason_has = "kit"
finding = ".PARAM MC_MM_SWITCH=0 at top level, upper case"

[[case]]
file = "refuse_top_param_kit_global.spice"
expect = "refuse"
reason_has = "kit"
finding = "a top-level .param naming a kit global (sw_vth0_sky130_fd_pr__nfet_01v8): moves every nfet's threshold"

[[case]]
file = "refuse_instance_swx_nrds.spice"
expect = "refuse"
reason_has = "not a parameter"
finding = "an instance parameter reaching the kit's model internals (swx_nrds=1e5 on a kit fet)"

[[case]]
file = "refuse_instance_swx_vth.spice"
expect = "refuse"
reason_has = "not a parameter"
finding = "an instance parameter reaching the kit's model internals (swx_vth=0 on a kit fet: no mismatch, no corner shift)"

[[case]]
file = "refuse_instance_unknown_param.spice"
expect = "refuse"
reason_has = "not a parameter"
finding = "an unknown instance parameter foo=1 on a kit fet"

[[case]]
file = "refuse_self_instance.spice"
expect = "refuse"
reason_has = "recurs"
finding = "a subcircuit that instantiates itself"

[[case]]
file = "refuse_self_ota5t.spice"
expect = "refuse"
reason_has = "recurs"
finding = "ota5t instantiates ota5t"

[[case]]
file = "refuse_mutual_recursion.spice"
expect = "refuse"
reason_has = "recurs"
finding = "mutual recursion (ping calls pong calls ping)"

[[case]]
file = "refuse_depth.spice"
expect = "refuse"
reason_has = "depth"
finding = "hierarchy 10 levels deep (ota5t > lvl1 > ... > lvl9 > kit fet), deeper than 8"

[[case]]
file = "refuse_negative_w.spice"
expect = "refuse"
reason_has = "range"
finding = "negative W"

[[case]]
file = "refuse_zero_l.spice"
expect = "refuse"
reason_has = "range"
finding = "zero L"

[[case]]
file = "refuse_huge_w.spice"
expect = "refuse"
reason_has = "range"
finding = "W = 1e6 um"

[[case]]
file = "refuse_l_below_min.spice"
expect = "refuse"
reason_has = "range"
finding = "L=0.1, below the kit's minimum 0.15 for nfet_01v8"

[[case]]
file = "refuse_range_in_expression.spice"
expect = "refuse"
reason_has = "range"
finding = "L={2-1.95} = 0.05: a range violation hidden in an expression"

[[case]]
file = "refuse_nf_zero.spice"
expect = "refuse"
reason_has = "nf"
finding = "nf=0"

[[case]]
file = "refuse_nf_fraction.spice"
expect = "refuse"
reason_has = "nf"
finding = "nf=2.5"

[[case]]
file = "refuse_kit_lacks_device.spice"
expect = "refuse"
reason_has = "kit defines no"
finding = "a sky130_fd_pr__ name the kit does not define (sky130_fd_pr__nfet_01v8_superfast)"

[[case]]
file = "refuse_redefine_kit_device.spice"
expect = "refuse"
reason_has = "redefines"
finding = "a kit device redefined by the student (.subckt sky130_fd_pr__nfet_01v8 d g s b) with a legal body"

[[case]]
file = "refuse_ideal_r.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: a resistor (R line)"

[[case]]
file = "refuse_ideal_c.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: a capacitor (C line)"

[[case]]
file = "refuse_ideal_e.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: a voltage-controlled voltage source (ideal amplifier) (E line)"

[[case]]
file = "refuse_ideal_g.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: a voltage-controlled current source (G line)"

[[case]]
file = "refuse_ideal_b.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: a behavioural source (B line)"

[[case]]
file = "refuse_ideal_v.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: a voltage source inside the subcircuit (V line)"

[[case]]
file = "refuse_ideal_i.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: a current source inside the subcircuit (I line)"

[[case]]
file = "refuse_ideal_l.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: an inductor (L line)"

[[case]]
file = "refuse_ideal_d.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: a diode element (D line)"

[[case]]
file = "refuse_ideal_q.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an ideal element: a bipolar transistor element (Q line)"

[[case]]
file = "refuse_raw_m_kit_model.spice"
expect = "refuse"
reason_any = ["ideal", "kit device"]
finding = "a raw M line calling the kit's internal model nshort_model (bypasses the kit subcircuit and its mismatch)"

[[case]]
file = "refuse_xspice_a.spice"
expect = "refuse"
reason_has = "ideal"
finding = "an XSPICE A element"

[[case]]
file = "refuse_include_passwd.spice"
expect = "refuse"
reason_has = "include"
finding = ".include /etc/passwd"

[[case]]
file = "refuse_inc_abbrev.spice"
expect = "refuse"
reason_has = "include"
finding = ".INC (ngspice's abbreviation of .include), quoted, inside the subcircuit"

[[case]]
file = "refuse_lib_nonkit.spice"
expect = "refuse"
reason_has = "include"
finding = ".lib of a file that is not the kit's"

[[case]]
file = "refuse_control_shell.spice"
expect = "refuse"
reason_has = "control"
finding = "a .control block with shell"

[[case]]
file = "refuse_shell_in_subckt.spice"
expect = "refuse"
reason_has = "control"
finding = "a bare shell line inside the subcircuit"

[[case]]
file = "refuse_option.spice"
expect = "refuse"
reason_has = "option"
finding = ".option inside the subcircuit (options are global)"

[[case]]
file = "refuse_options.spice"
expect = "refuse"
reason_has = "option"
finding = ".options at top level"

[[case]]
file = "refuse_model.spice"
expect = "refuse"
reason_has = "model"
finding = ".model (here shadowing a kit model name)"

[[case]]
file = "refuse_global.spice"
expect = "refuse"
reason_has = "global"
finding = ".global"

[[case]]
file = "refuse_func.spice"
expect = "refuse"
reason_has = "func"
finding = ".func"

[[case]]
file = "refuse_tran.spice"
expect = "refuse"
reason_has = "analysis"
finding = "an analysis line (.tran)"

[[case]]
file = "refuse_meas.spice"
expect = "refuse"
reason_has = "analysis"
finding = "a .meas line"

[[case]]
file = "refuse_top_level_element.spice"
expect = "refuse"
reason_has = "outside"
finding = "a kit device outside any subcircuit (it would join the bench)"

[[case]]
file = "refuse_no_subckt.spice"
expect = "refuse"
reason_has = "no .subckt"
finding = "no .subckt ota5t (the subcircuit is named ota5t_v2)"

[[case]]
file = "refuse_two_subckts.spice"
expect = "refuse"
reason_has = "defined 2 times"
finding = "two .subckt ota5t definitions"

[[case]]
file = "refuse_unterminated.spice"
expect = "refuse"
reason_has = "no matching .ends"
finding = ".subckt without .ends"

[[case]]
file = "refuse_wrong_port_names.spice"
expect = "refuse"
reason_has = "ports"
finding = "wrong port names (gnd for vss)"

[[case]]
file = "refuse_latin1.spice"
expect = "refuse"
reason_has = "not text"
finding = "a file that is not UTF-8 (Latin-1 e-acute, byte 0xe9)"

[[case]]
file = "refuse_nul.spice"
expect = "refuse"
reason_has = "not text"
finding = "a NUL byte in the file"

[[case]]
file = "refuse_control_chars.spice"
expect = "refuse"
reason_has = "control character"
finding = "control characters (ESC sequences \\x1b[31m, BEL \\x07) in a device line: the message shows them escaped"

[[case]]
file = "refuse_4000_devices.spice"
expect = "refuse"
reason_has = ["bound", "devices"]
finding = "4000 extra devices: over the bound on devices"

[[case]]
file = "refuse_long_line.spice"
expect = "refuse"
reason_has = "bound"
finding = "a line of 12,001 characters (a comment), over the bound on line length"

[[case]]
file = "big.spice"
expect = "refuse"
reason_has = "bound"
generate = "big"
finding = "a file larger than 2 MB (written by the test into its build folder)"

[[case]]
file = "symlink_out.spice"
expect = "refuse"
reason_has = "symlink"
generate = "symlink_out"
finding = "a symlink to /etc/hostname (made by the test in its build folder): refused, its target's text never shown"

[[case]]
file = "xschem_ota5t.spice"
expect = "pass"
finding = "a stock xschem netlist of the project's own schematic (tests/cases/xschem/ota5t.sch), unedited: quoted expressions with blanks, continuation lines, *.PININFO, .subckt top level"

[[case]]
file = "xschem_ota5t_models.spice"
expect = "pass"
finding = "a stock xschem netlist whose schematic carries the sky130 TT_MODELS code block: a ` .lib <kit>/libs.tech/combined/sky130.lib.spice tt` line (leading blank) inside the .subckt, dropped"

# .param and expressions as ngspice 45 reads them (each tried on ngspice 45
# in a small deck first), net names it folds, the kit devices and the
# bounds by count a table sets for its lab (`[admit]`).

[[case]]
file = "pass_ngspice_params.spice"
expect = "pass"
finding = "what ngspice 45 reads and the checker once refused: .lib $PDK_ROOT/... (an environment variable, not a $ comment), a parameter used before its .param line (ordered by dependency), W={'wpair'} and W='{wpair}', a default on the .subckt line (graded at it), nf={560e-6/80e-6+1} and m={560e-6/80e-6-6} (whole within 1e-9)"

[[case]]
file = "refuse_param_twice.spice"
expect = "refuse"
reason_has = ["lp", "defined twice", "ngspice would take the last"]
finding = "a parameter defined twice in one scope (lp=1, then lp=0.1): ngspice takes the last (an L below the kit's minimum, which it cannot load); the checker graded the first and passed it"

[[case]]
file = "refuse_param_cycle.spice"
expect = "refuse"
reason_has = ["cycle", "wn -> wp -> ratio -> wn", "line 3"]
finding = "parameters depending on each other in a cycle (wn -> wp -> ratio -> wn): refused naming the cycle, as ngspice refuses to load it"

[[case]]
file = "refuse_net_case_fold.spice"
expect = "refuse"
reason_has = ["U+00C9", "folds", "line 4"]
finding = "net names É and é, which ngspice 45 folds into one node (the checker counted two): a letter with a case beyond ASCII in a name is refused, naming the character and the line"

[[case]]
file = "refuse_net_nbsp.spice"
expect = "refuse"
reason_has = ["U+00A0", "line 9"]
finding = "a no-break space inside a net name (x<U+00A0>y): a blank to the eye, part of the name to ngspice"

[[case]]
file = "refuse_diode_area.spice"
expect = "refuse"
reason_has = ["diode_pw2nd_05v5", "kit_devices", "sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8"]
finding = "a kit diode of area 1e7 um^2 on the output: not among the kit devices ota5t's table allows (the message lists them)"

[[case]]
file = "refuse_esd_nfet.spice"
expect = "refuse"
reason_has = ["esd_nfet_01v8", "kit_devices"]
finding = "the input pair as esd_nfet_01v8, whose model carries no mismatch: not among the table's kit devices"

[[case]]
file = "refuse_huge_ad.spice"
expect = "refuse"
reason_has = ["ad=1000000", "bound of 40"]
finding = "a drain area ad=1e6 um^2 on an output device: over the bound of W x 1 um"

[[case]]
file = "refuse_lib_env_braces.spice"
expect = "refuse"
reason_has = ["${NAME}", "cannot load"]
finding = "a kit line written .lib ${PDK_ROOT}/...: ngspice 45 cannot read ${NAME} and stops; refused with that reason"

[[case]]
file = "refuse_lab1_972_devices.spice"
expect = "refuse"
spec = "lab1_ota"
reason_has = ["bound of 171 kit devices", "[admit] devices"]
finding = "lab 1: the reference and 915 nfets held off, 972 kit devices (under the old bound of 1000): over lab 1's bound of 171 (3 x its reference's 57), refused before any run"

[[case]]
file = "fail_lab1_ring_oscillator.spice"
expect = "fail"
spec = "lab1_ota"
reason_has = ["stopped at a bound", "bound of 10128 points per analysis", "over the bound of 23752", "[admit] iterations"]
finding = "lab 1: the reference with a six-device ring oscillator on its supply, inside the device bound (it once passed): graded, its slew benches stopped at lab 1's bounds of points per analysis (tt, ff) and Newton iterations (ss), 4 x the reference's; a run stopped at a bound fails the grade though slew is a stretch row"
