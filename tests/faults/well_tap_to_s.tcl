# Deliberate test bug: a via joins the input pair's n-tap ring (WELL) to the S track where
# that track crosses the ring's left side, so the well is strapped to the common source.
# LVS of inpair must see WELL merged into S.
addpath layout
load inpair
box -2.96um 12.22um -2.70um 12.48um
paint via1
save
quit -noprompt
