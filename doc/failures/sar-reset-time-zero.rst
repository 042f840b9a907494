SAR reset never seen at time zero
=================================

An asynchronous reset on negedge rst_n is not triggered by a signal that starts at 0, so in
Icarus the outputs stayed unknown until the first clock edge. Fix: the reset test drives rst_n
high and then low at 1 ns, and every co-simulation deck runs the clock while rst_n is low.
