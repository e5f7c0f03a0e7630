# Integrator kept 5 mV after its reset

Cause: during the wake-up reset the Gm current flowed through the switch that
shorts Cint, and the drop across it stayed on Cint at release.

Fix: during reset the summing nodes are clamped to VCM and Cint is cut from the
output by a second series switch, so no current crosses the short. About 20 uV
remains (the block's own development run, not kept).
