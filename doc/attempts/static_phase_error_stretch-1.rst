=======================================================================
static_phase_error_stretch, attempt 1: loop drivers and dummy-node sink
=======================================================================

Change
======

The detector-and-pump bench drives FB from div4 with the FBH divider and
its wire as loads, REF through 200 Ω with 30 ps edges, and reads the phase
at the detector pins. The running oscillator loads VCTRL in the mid-window,
code 1 case. ``cpamp`` has a 40 µA tail, a 150 µA sink and a compensation
zero, and ``cp`` adds a sink of about three quarters of the pump current on
the dummy node.

Run
===

``signoff sim build/cfg/pump.toml pfdcp --corner tt -j 1 --out
build/pump/p_tt12``, 12 mismatch samples on the schematic.

Figure
======

The worst signed error of the nine cases, mean ±3σ, spans −28.4 to
59.4 ps against the specification's stretch limit of ±40 ps, and the
binding ±80 ps row is met. Without mismatch the cases span −7.1 ps
(0.80 V, code 0) to +20.3 ps (0.35 V, code 0), and the worst case flips
sign between samples (−15.3 to +26.8 ps), which widens σ. The spread over
the window is largest at code 0. Its cause was not isolated.
