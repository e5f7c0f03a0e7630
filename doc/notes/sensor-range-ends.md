# Sensor range ends that did not hold

The first choice of supported sensor was C1 + C2 from 1.5 to 3 pF, with up
to 3.3 pF from PM to substrate. At ss, 3.0 V, 125 C the low end (L 0.49)
brought Vo within 0.1 % of full scale only at 20.0 us, and the first VALID,
a count of samples at 14.59 us, marked a pair 1.89 mV from its settled value
(`make run-sensor-ends` settings on c411d27). The high end (3 pF, L 1.46 at
ff, 3.6 V, -40 C) left its +0.2 step 86.8 uV from settled after the bench's
10 samples, its pairs closing by half each sample.

Cause: VALID rises a fixed ten samples after EN, so the loop must settle to
0.1 % within them, which needs L of about 0.65 or more at the slowest
crossing. The staircase's steps are sized for the bench sensor's L.

Fix: the supported range starts at 1.8 pF with 2.3 pF from PM to substrate
(L 0.69 at ss, 3.0 V, 125 C, wake-up 15.0 us, the first VALID 0.097 mV from
settled), and the sensor-end runs lengthen the later steps to 16 samples,
where every step settled.
