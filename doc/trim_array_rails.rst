Trim array rails
================

The trim array's units are matched current sources, so a unit that sees less VDD than another
gives less current. What counts for the steps is the mean VDD seen by each bit's units against that
of all other units: at the 63 to 64 carry, bit 6's units may sit only 0.28 mV of Vgs away from the
rest before the step leaves its bounds. The layout's budget for the rails is 0.05 mV between any
bit's mean and the rest, with every unit on.

The VDD mesh is met5 along each row and met4 along each column. Side bars in met4 and met5 close the
rows at both ends, and one trunk from the VDD port feeds both side bars at their middle. With the
common-centroid placement a straight gradient across the array cancels in every bit's mean, so what
is left is the curvature of the drop.

How it is measured
------------------

``make array-rails`` runs the command bench ``array_rails`` (``scripts/array_rails.py``) through
``signoff sim`` at tt, ss_cold and ff_hot, from ``layout/rails.toml``, which adds the bench to the
array's sign-off configuration outside CI. It simulates the rc-extracted layout netlist of
``signoff/trim_array.toml`` (Magic's resistance extraction, 85,789 wire resistors) with every code
line low at vcas from gate_bus, as the driver holds it, vbp from the reference mirror at 100 uA and
vsrc held as in ``benches/array_steps.sp``.
It then reads the VDD node at the source of each of the 508 unit fingers, averages the four
fingers of each unit, and compares each bit's mean with the mean of all other units. The bit is
found from the code line of the switch that each unit's drain reaches.

Results
-------

Run of the working tree on commit c6e60f0 with the bench's code lines at vcas through a unity
buffer, the only change to what runs being that of ``scripts/array_rails.py`` committed with this
record (``make array-rails``), rc-extracted layout, all 127 units on:

==============  ==============  =============  ==============
Figure          tt              ss_cold        ff_hot
==============  ==============  =============  ==============
Array current   5.583 mA        5.454 mA       5.684 mA
Largest drop    1.272 mV        1.242 mV       1.295 mV
Bit 0           -0.0067 mV      -0.0066 mV     -0.0069 mV
Bit 1           -0.0016 mV      -0.0016 mV     -0.0017 mV
Bit 2           -0.0007 mV      -0.0007 mV     -0.0008 mV
Bit 3           +0.0000 mV      +0.0000 mV     +0.0001 mV
Bit 4           -0.0007 mV      -0.0007 mV     -0.0007 mV
Bit 5           +0.0010 mV      +0.0010 mV     +0.0010 mV
Bit 6           -0.0001 mV      -0.0001 mV     -0.0001 mV
==============  ==============  =============  ==============

The bit rows give the mean VDD at that bit's sources less the mean at all other units. The worst is
bit 0, the single unit beside the centre, at 6.9 uV, under a seventh of the 0.05 mV budget. The
run of commit fa85fcd, with the switch gates at VSS, gave bit means within 0.1 uV of these and
about 1 % more array current. Bit 6 on its checkerboard sees the same mean as the rest within
0.1 uV. The run of commit 3cfbbff, with the met4 jumper on the code_b0 spine, printed the same
figures to the table's last digit.

The largest drop is from the VDD port to the farthest source. Most of it lies in the trunk between
the port and the side bars, so it is common to all units. It does not enter the bit means, but it
lowers every unit's current by about 2 % at full scale against the reference mirror, whose VDD is
the port's. array_steps in the CI run of commit c6e60f0 shows it as steps that fall from 0.444 % at
code 1 to 0.435 % at code 127 at tt (0.434 % to 0.424 % at ss_cold, 0.445 % to 0.438 % at ff_hot).
In the chip the array's side bars can be fed from the supply grid directly, which removes most of
the trunk.

A first cut with a 10 um met5 trunk left about 2.5 mV between the port and the units at full scale
(estimate from a resistor model of the mesh; its extracted array_steps run at tt showed the steps
falling from 0.431 % to 0.427 % over the first 19 codes before the run timed out). The trunk is now
18 um of met4 and met5, and the top bar 40 um.
