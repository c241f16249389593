# Ring frequency drift

At ss the ring frequency kept falling long after start-up, by 0.26% between 2 ns and 56 ns (benches/ring.sp at band 3, fine 64, run for 60 ns).
The switch net of an off band bit floats.
Each time the ring node pulls it below VSS, the switch conducts and pumps the net up, and the bench started it about 30 mV off by kicking the ring from the rails.
A 100 kohm keeper from each switch net to VSS now holds it near 0 V, and the bench kicks the ring from 20 mV around its mean level.
The same 20 ns run now drifts by 0.015% at ss and by less than 0.003% at tt.
