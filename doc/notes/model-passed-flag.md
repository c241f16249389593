# Model: PASSED on a slow ring

The first edge-time model raised PASSED at a REF edge whenever a select window had opened and closed since the previous REF edge.
A ring that is slow misses the window at the first REF edge, is not reloaded, and its window then opens and closes before the next REF edge, so it read MISS and PASSED from the second decision on.
Band search then took a trial 19% slow at 350 MHz (band 16 at fine 21) for fast, and the cold-lock cases at 350 and 400 MHz did not lock (logic bench on a linear parameter set with bands 14.45 ps apart, before any block fit existed).
The bbpd sets its window flag only while REF is low and clears it while REF is high, so a window that opens after a REF edge and closes in REF's high half never counts.
The model now raises PASSED only when REF is outside every window and a window was open during the half period of REF before the edge, and those cold-lock cases lock.
