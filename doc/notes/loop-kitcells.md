# Loop deck: kit cells stall ngspice

The first loop deck with kit BUFx2 and INVx2 cells on the code lines and REF (and, before it, the bias bench with kit buffers on its inputs) took about 7 ms for each time point of a single buffer, and the whole deck crawled at femtosecond steps. The kit's extracted netlists hold resistors of 10 µΩ between nodes of a few aF, and at the default abstol of 1 pA their currents never converge, so ngspice cuts its step again and again. We set abstol to 0.1 nA in `[spice] options` of the sign-off configuration, which every bench then gets. A single BUFx2 over 3 ns went from 24.7 s to 0.5 s of CPU, with the same waveform, and no block current of interest is below a nanoampere.

The extracted cells still cost a quarter of the locked run. The first 4 ns of the tt locked deck of the sign-off run of efab6ea, trap at 2 ps, one process, with `rusage`: 60.6 CPU s, 85% of it in device evaluation, 2036 time points and 3.3 Newton iterations per point. With the kit cells taken from the kit's CDL netlist (a diagnostic copy) it took 45.4 s, and with the 23 code-line cells replaced by ideal sources and the REF and FORCE cells kept, 45.6 s. The code lines' cells split each device into fins of three (a BUFx2 is six devices, an INVx2 four), so they add about 120 devices to the core's 550. The bench keeps them, because they are the code lines' real drivers. Looser Newton limits (vntol of 10 and 100 µV, reltol of 2e-3 and 5e-3, abstol of 1 nA) changed the iterations per point by less than 5%.
