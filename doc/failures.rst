.. ============================================================================
.. failures.rst  Design failures met and their fixes
.. ============================================================================

==========================
fesduplex-lane: Failures
==========================

Each entry is a failure met while building the lane, with its cause and the
fix taken. Entries are grouped by block.

1. Device models
================

1.1 Junction capacitance was zero
---------------------------------

A C-V run on an off nmos_lvt drain showed only the 11 aF overlap
capacitance. The kit's model cards leave the junction section empty and the
instance areas default to zero, so BSIM-CMG adds no junction capacitance at
all. Every device now carries asej, adej, psej and pdej from the rule in the
datasheet, which adds about 30 aF a drain plus 13 aF a fin.

1.2 Saturation voltage under another name
-----------------------------------------

The OSDI model exposes its saturation voltage as ``vdssat``. Asking for
``vdsat`` leaves a vector missing, so the gm/ID script reads ``vdssat``.
