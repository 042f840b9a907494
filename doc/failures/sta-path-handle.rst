OpenSTA crash in the flow's timing script
=========================================

A path returned by find_timing_paths was used after the next call, and OpenSTA stopped with
signal 11. Fix: the script takes the start pin, end pin and arrival at once, then times the same
pins again.
