# Loop deck: kit cells stall ngspice

The first loop deck with kit BUFx2 and INVx2 cells on the code lines and REF (and, before it, the bias bench with kit buffers on its inputs) took about 7 ms for each time point of a single buffer, and the whole deck crawled at femtosecond steps. The kit's extracted netlists hold resistors of 10 µΩ between nodes of a few aF, and at the default abstol of 1 pA their currents never converge, so ngspice cuts its step again and again. We set abstol to 0.1 nA in `[spice] options` of the sign-off configuration, which every bench then gets. A single BUFx2 over 3 ns went from 24.7 s to 0.5 s of CPU, with the same waveform, and no block current of interest is below a nanoampere.
