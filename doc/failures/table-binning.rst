gm/ID tables against the sign-off simulator
===========================================

A two-finger device drew 14.2 uA/um in plain ngspice and 12.0 uA/um under the sign-off
simulator's settings, which bin multi-finger devices by finger width. Fix: tools/gmid.py runs
ngspice with the same settings file, and every core device uses 5 um fingers, the width that the
tables stand for.
