* dc_cm_helper: the DC operating-point helper of the fully differential benches.
*
*   Xcmh outp outn vcmref en dc_cm_helper db=<band, V>
*
* Why: a fully differential OTA with CMFB has more than one DC solution in
* unity feedback (the intended one, and latched ones with both outputs near
* a rail and the input pair or the CMFB cut off). Newton's method from an
* arbitrary start may land on a latched one, and a nodeset can only name
* port nets, not the nodes inside a student's circuit. This helper removes
* the latched solutions instead: it injects a current into both outputs
* that is EXACTLY ZERO while the outputs' mean is within DB of vcmref and
* grows steeply (to amperes) outside that band, so no solution with the
* output common mode more than DB (plus a few mV) away from vcmref exists.
*   i = en * G * x^2/(x + W),  x = |vcmref - vocm| - DB  (x > 0; else 0),
*   into both outputs, towards vcmref; C1-continuous for Newton.
* Inside the band it carries no current and its derivative is zero: an op
* point found with it is a solution of the circuit alone, and the helper
* is open in AC and noise (a behavioural source is noiseless).
* How benches use it (benches/README.md, "The operating point"): a bench
* writes its instance and its enable source on lines that begin with
* {{HELPER}}. The runner first runs the bench with those lines commented
* out: the circuit as it stands, with a nodeset on the output ports only,
* so that a circuit that reaches its intended state gives exactly the
* figures it gave before the helper existed. Where the bench reports the
* op point latched (the outputs' mean more than DB from vcmref, or an output
* more than 0.3 V), the runner runs
* it again with the helper in: `en` at 1 V for op, AC and noise; for a
* transient, pwl(0 1 T 0) with T the quiet time before its first edge, so
* that the transient's own op point has the helper and its waveform never
* does. A state still more than DB from vcmref is reported latched, naming
* the bench, corner and draw, and gives no figure. The start-up bench has
* no helper: it alone judges the plain connection.
* DB is the block's: lab 1 passes its table's op_cm_band (0.1 V, twice the
* start-up row's limit: a circuit whose outputs settle farther than that
* from vcmref fails that binding row anyway), and the benches report an op
* point latched by the same band (or an output more than 0.3 V away). A
* wider band leaves latched states standing at its edge, the helper holding
* them there, and false states inside it (seen: a design still latched with
* its outputs' mean 0.3 V low, and a saddle 0.21 V low).
.subckt dc_cm_helper p n ref en db=0.1 w=0.01 g=1
Bp 0 p I = v(en)*g*(pow(max(v(ref)-0.5*(v(p)+v(n))-db, 0), 2)/(max(v(ref)-0.5*(v(p)+v(n))-db, 0) + w) - pow(max(0.5*(v(p)+v(n))-v(ref)-db, 0), 2)/(max(0.5*(v(p)+v(n))-v(ref)-db, 0) + w))
Bn 0 n I = v(en)*g*(pow(max(v(ref)-0.5*(v(p)+v(n))-db, 0), 2)/(max(v(ref)-0.5*(v(p)+v(n))-db, 0) + w) - pow(max(0.5*(v(p)+v(n))-v(ref)-db, 0), 2)/(max(0.5*(v(p)+v(n))-v(ref)-db, 0) + w))
.ends dc_cm_helper
