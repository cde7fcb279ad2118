Model eye against run length
============================

The model ran PRBS-15 at 1 Gb/s and 2 mVpp at the detector without noise, so that the
opening is set by the input and interstage high-pass corners alone. For a longest run of 15 bits
or less a transition was forced after every run of that length, and for longer ones every run
of 13 bits or more was stretched to it. The opening is the least sample of the ones less
the largest of the zeros at the best delay. An eye counts as open when the opening is at least
twice the link bit checker's threshold, 20.0 mV here (a quarter of the
swing that 26 dB would give, on each side of the mean).

Parameters: Readout model parameters at tt, from block runs of scripts/model_bench.py at commit 54f3fcb.

Made by ``make model-eye``.

+--------------+------------------+------------+
| Longest run  | Eye opening (mV) | Open       |
+==============+==================+============+
| 2            | 72.83            | yes        |
+--------------+------------------+------------+
| 3            | 57.80            | yes        |
+--------------+------------------+------------+
| 4            | 49.23            | yes        |
+--------------+------------------+------------+
| 5            | 44.23            | yes        |
+--------------+------------------+------------+
| 6            | 39.39            | yes        |
+--------------+------------------+------------+
| 8            | 33.05            | yes        |
+--------------+------------------+------------+
| 10           | 30.17            | yes        |
+--------------+------------------+------------+
| 12           | 25.23            | yes        |
+--------------+------------------+------------+
| 15           | 21.10            | yes        |
+--------------+------------------+------------+
| 20           | 6.10             | no         |
+--------------+------------------+------------+
| 24           | -1.45            | no         |
+--------------+------------------+------------+
| 28           | -6.43            | no         |
+--------------+------------------+------------+
| 32           | -9.59            | no         |
+--------------+------------------+------------+

The longest run that keeps the eye open is 15 bits. The picture shows that eye,
with the model's noise, and the checker's thresholds as dashed lines.

.. image:: model_eye.png
