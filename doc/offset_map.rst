Systematic offset map
=====================

1 Conditions
------------

The offset_map bench finds the comparator's trip point at code 16
without mismatch by an upward bisection of 12 operating points at
each common mode, and reads the summing stage's DC gain and the
least VDS beyond vdsat of its PMOS sources and NMOS mirror there.
The bisection starts from a bracket of +-16 mV, so it resolves
7.8 uV. The core is simulated from its extracted layout and the
other blocks from their schematics with estimated wire loads.
The corners ss_cold and ss_hot share one process, so the map's
supply and temperature make their rows equal. The record
was made by ``make offset-map``, which runs the command below and
writes every point to ``offset_map.csv``.

::

    signoff sim signoff/comparator.toml offset_map --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 --samples 0

2 Results
---------

The table below gives the extremes of each corner over supply,
temperature and common mode.

=======  =================  ====================  ==========  =================  ========================  ===========================
Corner   Least offset (mV)  Greatest offset (mV)  Least gain  Least margin (mV)  Trip above X, least (mV)  Trip above X, greatest (mV)
=======  =================  ====================  ==========  =================  ========================  ===========================
tt       +0.004             +0.004                3053        75                 +9                        +42
ss_cold  +0.004             +0.004                2982        67                 +8                        +40
ss_hot   +0.004             +0.004                2982        67                 +8                        +40
ff_hot   +0.004             +0.004                3016        77                 +8                        +44
=======  =================  ====================  ==========  =================  ========================  ===========================

3 Verdict
---------

Every point meets the project limits: offset within -0.5 mV to 0.5 mV,
fold gain at least 1000 and margin at least 50 mV. The least margin is
66.8 mV at ss_cold, 1.62 V, -40 C, 0.1 V common mode, and the least gain
is 2982 at ss_cold, 1.62 V, -40 C, 0.3 V common mode.
