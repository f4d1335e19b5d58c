Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are schematic
simulations at tt unless stated otherwise.

Detector bias ratio
-------------------

A 1:5 ratio between the bias diode and each side of the pair gave 2 x 570 to
600 nA instead of 2 x 500 nA. The cause is drain-induced barrier lowering,
because det_out rests at 1.3 V while the diode sits at 0.47 V. The ratio was
changed to 1:4 at l = 0.4 um, which gives 2 x 494 nA.

Centre-tap feed set by leakage
------------------------------

A diode-connected nfet_01v8 feed at zero gate drive measured about 2e14 ohm,
which is its leakage floor, so ct would have been set by junction leakage
rather than by the bias diode. An nfet_01v8_lvt device replaced it (268 Gohm
at tt).

Centre-tap feed masked by gmin
------------------------------

The feed first measured about 1e12 ohm, which is ngspice's default gmin of
1e-12 S. The option had been written inside the control block as
``option gmin=...``, where it had no effect. Every deck now sets
``.option gmin=1e-15`` in the netlist.

Centre-tap capacitance read high
--------------------------------

The first reading of Cct was 30 pF, because the bench's gate-return resistors
put both 10 pF coupling capacitors in parallel at 1 kHz. The capacitance is now
read at 1 MHz and the feed's resistance from the real part at 1 mHz.

Loop state lost in ngspice control blocks
-----------------------------------------

Values kept as vectors in a control loop were lost whenever an analysis opened
a new plot, and ``$&vec[i]`` came back empty. Loop state is now kept in
``set`` variables.
