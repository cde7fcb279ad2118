Model bit errors against detector swing
=======================================

The model ran PRBS-15 at 1 Gb/s (32767 bits, the first 500 not counted while the
input coupling settles) with its noise at a fixed seed. Each bit is sampled at the delay that
opens the eye most and sliced at zero differential output.

Parameters: Readout model parameters at tt, from block runs of scripts/model_bench.py at commit 5dbaea5.

Made by ``make model-ber``.

+-----------------+--------+---------+----------------+------------------+
| Swing (mVpp)    | Errors | Counted | Bit error rate | Eye opening (mV) |
+=================+========+=========+================+==================+
| 0.1             | 11715  | 32267   | 3.63e-01       | -48.75           |
+-----------------+--------+---------+----------------+------------------+
| 0.15            | 9578   | 32267   | 2.97e-01       | -46.55           |
+-----------------+--------+---------+----------------+------------------+
| 0.2             | 7694   | 32267   | 2.38e-01       | -44.25           |
+-----------------+--------+---------+----------------+------------------+
| 0.3             | 4693   | 32267   | 1.45e-01       | -39.31           |
+-----------------+--------+---------+----------------+------------------+
| 0.5             | 1490   | 32267   | 4.62e-02       | -29.96           |
+-----------------+--------+---------+----------------+------------------+
| 0.7             | 418    | 32267   | 1.30e-02       | -22.30           |
+-----------------+--------+---------+----------------+------------------+
| 1               | 70     | 32267   | 2.17e-03       | -15.76           |
+-----------------+--------+---------+----------------+------------------+
| 2               | 1      | 32267   | 3.10e-05       | 7.77             |
+-----------------+--------+---------+----------------+------------------+

A negative eye opening means that at least one bit was sliced wrong.
Bits were received wrong at 0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1, 2 mVpp.
