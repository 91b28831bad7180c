* Usfx leakage deck: {{TITLE}}
* One cell under test with constant sources; every point is one input state, read at the
* operating point that ngspice computes before its (short, constant) transient.
* Every supply port has its own DC source (VPWR, VPB, KAPWR at vdd_v; VGND, VNB at 0 V),
* and every input pin its own ideal source at v_PIN volts (0 or vdd_v).
* The current each source delivers into the cell (out of its + terminal) is written as the
* voltage of a node: isup_PORT for a supply, iin_PIN for an input; 1 V = 1 nA, formed
* here, once (A * 1e9). No load on any output.
* A latch's held output is chosen with .nodeset lines (empty for other cells), whose
* values (volts) are the parameters n_PIN.
* gmin and abstol are lowered from ngspice's defaults (1e-12 S, 1e-12 A), which are of the
* size of the leakage itself (pA): see lib/usfx/leakage.tcl.
.lib "{{MODELS_FILE}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}
.option gmin={{GMIN_S}} abstol={{ABSTOL_A}} reltol={{RELTOL}}

.param vdd_v={{VDD_V}}
* Set per point by the control loop (alterparam); these are only start values.
* pt numbers the point, so that every result names its own point; the circuit ignores it.
.param pt=0
{{PIN_PARAMS}}

{{SUPPLIES}}

{{INPUTS}}

{{INSTANCE}}

{{NODESETS}}

.control
{{CONTROL}}
.endc
.end
