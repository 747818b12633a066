.. ----------------------------------------------------------------------------
.. sequencer.rst    Test-mode sequencer, code against tester edge
.. ----------------------------------------------------------------------------

==========================
Gilrung test-mode sequence
==========================

1. Operation
============

With ``test_en`` high, the code applied to the ladder comes from the sequencer
instead of ``code[7:0]``, and the buffered output reaches the pad. Every rising
edge of ``test_clk`` moves the code one step. The code climbs from 0 to 255,
turns without repeating 255, falls back to 0, and ``done`` is asserted on the
edge that delivers the last 0. The tester reads the pad between edges, so each
reading belongs to the code of the edge before it.

The sequencer is not built yet. The table below is its requirement, and its
self-checking bench will compare against it edge by edge.

2. Code and done against edge number
====================================

Edges are counted from the release of ``rst_n`` with ``test_en`` high. The
code and ``done`` after each rising edge of ``test_clk`` are given below.

=============  ======  ======
Edge           Code    done
=============  ======  ======
reset          0       0
1              1       0
2              2       0
n (1 to 255)   n       0
255            255     0
256            254     0
257            253     0
m (256 to 510) 510-m   0 (1 at 510)
509            1       0
510            0       1
511 and later  0       1
=============  ======  ======

A full sequence therefore takes 510 edges and visits every code twice except
255, which is read once.

3. Mode changes
===============

When ``test_en`` goes low, the ladder takes ``code[7:0]`` again and the
sequencer is held at code 0 with ``done`` low. When ``test_en`` goes high
again, the sequence restarts from the reset row of the table, as after
``rst_n``. ``rst_n`` low clears the code and ``done`` at any time.
