* expect: reject ideal element
* An ideal amplifier passes every figure and is no design: refused.
.subckt ota5t vdd vss ibias inp inn out
E1 out vss inp inn 1e4
.ends ota5t
