# Loop deck: timestep too small at the detector's decision

With the whole loop on transistors, ngspice stopped with "Timestep too small ... cause unrecorded" about 80 ps after a REF edge: at 58.2 ns at tt (trap, 1 ps steps), at 3.28 ns and 13.16 ns at ff (trap and second-order gear, 2 ps). A dump of the last points showed the detector's D path, its sense-amplifier nodes and its SR latch all switching in the same few picoseconds, with the sense amplifier's inner nodes kicked 80 mV below VSS. Cutting the detector's outputs from the logic, buffering them, raising itl4 to 100, gmin to 0.1 nS, reltol to 3e-3, adding rshunt, KLU and a 1 ps step all failed at the same instant. Backward Euler (`method=gear maxord=1`) ran through, so the loop deck uses it. It takes about 1.5 times the points of trap, and its damping is first order. At tt the loop deck then locked about 15 fine codes above the code that trap ring runs had found for 3.2 GHz, so the short ring runs of the loop bench use backward Euler too. The block benches keep trap.
