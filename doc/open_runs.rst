=================================
morel-ladder runs outside CI
=================================

These runs are too long for CI or were asked for once before the corners count as closed. Each is a make target, and each figure below names the run that made it. Runs that were not made are listed as such.

1 Convergence of HD3
====================

PLACEHOLDER_CONVERGENCE

2 ADC sampling window
=====================

PLACEHOLDER_ADC

3 Crossings
===========

The shortest bench of each block was run at five crossings of the specification's ranges, outside the four sign-off corners. The corners, figures and misses are in doc/notes/crossings.md.

4 HD3 over mismatch at the cold corners
=======================================

PLACEHOLDER_MISMATCH

5 Loops of integ2 over mismatch
===============================

PLACEHOLDER_LOOPS
