* expect: reject has no devices
.subckt ota5t vdd vss ibias inp inn out
.ends ota5t
