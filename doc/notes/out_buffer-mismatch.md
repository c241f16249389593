# out_buffer mismatch and the common duty error

Each output of out_buffer has its own amplifier and inverter chain, so a threshold offset in one side moves the duty of that output alone. The duty loop nulls only the difference between the CKOUT_P and CKOUT_N averages, and the half of the two errors that is common to both outputs stays after trim.
With 4-fin amplifier pairs and mirrors (about 10 mV offset sigma per side) the common error reached 1.44% at tt over the eight seeds of the dcc bench (seed 4 ended at 50.6% and 52.3%), and duty_max_pct was 52.29%, over the 52% limit.
We scaled both amplifiers by four at the same current density (16-fin pairs and mirrors, 8-fin tails, about 160 µA each), which halves the offset and leaves the bias point and the midlevel of the first inverters as they were.
The largest common error over the same seeds dropped to 0.6%, and the nominal duty at code 16 moved from 50.24%/50.34% to 50.08%/50.18%.
Shown by `signoff sim signoff/mdll.toml dcc --corner tt --at wscale=1.0` before and after the change (transistors, 30 fF loads, the real ring at band 8).
