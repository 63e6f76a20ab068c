=====================================
phase_buf: drawn layout
=====================================

1 Design
========

The layout draws the phase buffer of the schematic exactly, device for device,
from the kit's PCells. It is written by ``layout/phase_buf.py`` and built with
``make build/gds/phase_buf.gds``. The cell is 30.8 um wide and 63.4 um tall, so
the eight buffers of the lane take 246 um along the 300 um phase bus of div8.

The track path occupies the left half and the latch path the right half. Each
half has two columns of npn13G2 devices in five rows, with every pair split
across the two columns and mirrored about the half's own axis. From the top,
the rows hold the input pairs (A and C), the upper AND pair and the D pair,
the lower AND pair and the limiter pair, the cascodes, and the output
followers. The load resistors and the two MIM capacitors lie above the HBTs,
under the vcc rail. The output pull-downs, the degeneration resistors of the
C and D pairs and the two rows of tail transistors lie below them, over the
vss rail.

Metal1 and Metal2 carry the rails, the gate lines and the links between
neighbouring resistors. Signals run on Metal3 along the rows and on Metal4
down the columns, and the MIM plates come down to Metal4
through Via4. Every differential pair uses mirrored columns, and the input
branches that reach the nearer base run on past it to carry the same length
of Metal3 as their partners. The right tail of each three-finger pair is
drawn mirrored, so that its drains face those of the left tail. The track
outputs cross once under their pull-downs to reach the bottom edge in port
order.

The substrate is tied to vss by ptap1 contacts at both ends of every HBT row,
at both ends of the tails' vss rail, along the pull-down row and beside the
load resistors.

2 Ports
=======

The ports lie on the cell edges as listed below. vcc and vss run across the
full width, so that neighbouring buffers join their rails by abutment.

=====================  ======  ================  ===========================
Port                   Layer   Edge              Position from the left (um)
=====================  ======  ================  ===========================
ap an bp bn            Metal4  top               6.8, 7.4, 9.2, 9.8
cp cn dp dn            Metal4  top               21.0, 21.6, 22.8, 23.4
trkp trkn              Metal4  bottom            7.4, 9.2
latp latn              Metal4  bottom            18.6, 26.4
ib                     Metal4  bottom            15.4
vcc                    Metal3  top rail          0 to 30.8, y 62.2 to 63.2
vss                    Metal3  tail rail         0 to 30.8, y 3.3 to 4.3
=====================  ======  ================  ===========================

3 Results
=========

The results below come from ``signoff run signoff/divider.toml --only
drc,lvs,pex`` on a state that the history does not keep, on the extracted layout. The run reported
the div8 items as failed because div8's layout was not present.

======================  ==================================================
Check                   Result
======================  ==================================================
DRC                     no violation in the kit's KLayout deck
LVS                     50 devices and 15 ports match
pex (capacitance only)  180.8 fF of wiring capacitance
Area                    1952.7 um2 (30.8 um by 63.4 um)
======================  ==================================================

Antenna and density rules were not run. The layout script also checks, before
it writes the GDS, that no two nets come closer than their metal's spacing.

4 Pair balance
==============

The wiring capacitance on each side of every differential net is listed
below, from ``python -m layout.net_caps`` on the extracted netlist of 
a state that the history does not keep (build/signoff/divider/netlists/phase_buf.spice). It counts every
extracted capacitor on a net, coupling to other nets included.

==========  =========  =========  ==========
Pair        p (fF)     n (fF)     p - n (fF)
==========  =========  =========  ==========
ap an       5.53       5.86       -0.34
bp bn       9.32       8.83       +0.49
cp cn       5.77       5.84       -0.08
dp dn       7.27       7.11       +0.17
ap1 an1     5.83       6.66       -0.84
xp xn       3.82       3.28       +0.54
tp tn       5.68       5.77       -0.09
sp sn       9.35       10.78      -1.44
yp yn       2.87       2.85       +0.01
lp ln       5.51       4.82       +0.70
ec1 ec2     8.87       8.83       +0.04
ed1 ed2     8.83       8.83       +0.01
trkp trkn   3.61       3.85       -0.24
latp latn   3.89       3.91       -0.01
==========  =========  =========  ==========

The two largest differences are the MIM capacitors' own. Their bottom plates
(an1 and sn) lie on Metal5 over the Metal4 columns, while the top plates are
shielded by them. xp carries one collector more than xn in the schematic.

5 Divider bench
===============

The divider bench was run with the eight buffers extracted from the layout of
a state that the history does not keep and div8 as its schematic, because div8 was not drawn in the
same tree. The configuration was signoff/divider.toml with div8's layout left
empty, and the command was ``signoff sim CONFIG divider --corner CORNER -j 1``.
No mismatch samples were run. The results at the four corners are below.

==========  ================  ================  ==============  =======
Corner      spacing_error_ps  lat_delay_ps      i_phase_buf_ma  vce_max
==========  ================  ================  ==============  =======
tt          0.303             246.0 to 246.4    4.859           1.382
slow_hot    0.175             243.2 to 244.4    4.423           1.235
slow_cold   0.534             243.5 to 243.8    4.116           1.504
fast_cold   0.315             249.4 to 250.2    5.453           1.510
==========  ================  ================  ==============  =======

i_phase_buf_ma is the vcc current of one buffer, averaged over the eight. div8
drew 8.339 mA at tt. vce_max is the largest npn13G2 VCE of the whole deck, and
the largest sg13_lv terminal difference was 1.053 V at tt and 1.184 V at
fast_cold.

The table below compares the extracted buffers at tt with the same command
run with ``--schematic``.

=========================  ==========  =========  ========
Figure                     Extracted   Schematic  Unit
=========================  ==========  =========  ========
spacing_error_ps           0.303       0.107      ps
lat_delay_min_ps           246.0       250.0      ps
lat_delay_max_ps           246.4       250.3      ps
trk_delay_ps               77.8        64.4       ps
lat_path_delay_ps          73.8        64.4       ps
i_phase_buf_ma             4.859       4.859      mA
=========================  ==========  =========  ========

The wiring capacitance slows the track path by 13 ps and the latch path by
9 ps. Because both paths slow alike, the latch clock still trails the hold
edge by 243 to 250 ps at every corner, inside the 250 +- 15 ps that the phase
buffer is designed for. The largest spacing error is 0.534 ps, against the
6 ps limit of the drawn divider.

6 Layout view
=============

The view below is generated by ``layout/plot.py`` from the layout that
``layout/phase_buf.py`` draws (``make plots``), with the kit's layer colours.

.. image:: phase_buf_layout.png
