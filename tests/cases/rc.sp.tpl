* Usfx runner test deck: {{TITLE}}
* An RC low-pass driven by a 100 ps ramp from 0 to {{VHI_V}} V starting at 100 ps. The
* control loop sets r_ohm, dr_ohm (added to r_ohm) and c_ff; these are start values only.
.param r_ohm=1000 dr_ohm=0 c_ff=100
Vin a 0 PWL(0 0 100p 0 200p {{VHI_V}})
R1 a b {r_ohm+dr_ohm}
C1 b 0 {c_ff*1e-15}

.control
{{CONTROL}}
.endc
.end
