# Hold gain error of +0.29 %

Cause: the input-side and VCM-side sampling switches of a pair opened
together, so the sampled charge depended on the signal.

Fix: the input-side switches are driven through two deliberately slow
inverters inside each pair, so they open after the VCM-side plates. The gain
error fell to 0.047 % (the block's own development run at typical, with
bench sources for the integrator; that bench is not kept).
