Core bench at a stuck operating point
=====================================

With the headroom detector in the bias, the ``core`` bench of ``signoff/sloop_core.toml`` gave
7.33 dB of S21 at ss_cold against 12 (20.3 dB at tt). Its operating point no longer converged by
Newton at -40 C and 1.62 V: gmin and source stepping failed, and ngspice's transient fallback
ended with the bias released (vbp 0.58 V, as in the front's benches) but the core stuck with rfin
at 1.07 V, x at 0.05 V and y at 0.91 V. The core alone has no start-up boosters to leave that
state, so the bench measured a circuit that the IP never runs in.

Fix: the bench sets the bias's nodes near their released levels as well as the core's, and Newton
converges at every corner: 20.34 dB at tt, 21.29 dB at ss_cold and 17.88 dB at ff_hot (extracted
core, copies of the run folders of ``signoff run signoff/sloop_core.toml`` with signoff's own
start-up file). Plain ngspice without ``ngbehavior=hsa`` had converged on the first nodeset, so
the fault showed only under signoff.

The front's benches at -40 C, 1.62 V (``sp``, ``noise``, ``stab`` and some ``window`` samples)
also reach their operating point through the transient fallback, which signoff notes. There the
start-up boosters are in the circuit, and the figures agree with the neighbouring points (S21
18.45 dB at ff_hot, -40 C, 1.62 V against 18.76 dB at 1.80 V), but their state was not read
node by node.
