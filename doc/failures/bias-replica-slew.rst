Bias replica loop too slow to pull vbp down
===========================================

With a 9 uA amplifier tail, slewing vbp from vdd against the ten gate networks (about 30 pF) took
about 3 us. A switched sink onto vbp, mirrored from the loop's gate line, kicked the reference
current by 25 %, and an on/off boost overshot and chattered. A boost that read an undefined node
while the loop was off pulled vbp to 0.27 V during a supply ramp. Fix: a 60 uA tail and a
proportional boost that sinks about 90 times the replica's shortfall and needs the loop's own
current to run (schematic, bias bench: start in 153 to 391 ns).
