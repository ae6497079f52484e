Ramp cascode fault lost when the core was drawn
================================================

The planted fault ramp_cascode_gate_on_vbp patched the ramp source's schematic. Once the benches simulated
the extracted core, that patch no longer reached the circuit under test, and the first CI run of the drawn
core failed its faults check: the patched schematic no longer matched the layout, so signoff named the
extracted nets itself, and the ramp bench stopped at "no such vector v(xrun.vbc)".

The fault now patches layout/ramp_core.py, drawing the cascode's gate on vbp, and its entry rebuilds the
core with ``make layout`` before the runs. The top cell carries text labels (no pins) on the inner nets that
the ramp bench probes, so the probes find them under any layout fault. On a copy of the project with the patch
applied, the ramp bench at slow reads a current change of 0.768% against 0.3%, so ramp_current_change fails
as it should.
