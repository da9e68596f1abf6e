# numpy starts a thread per core

The first full run of the waveform tests used about 27 s of processor time in 7 s, well over the
two cores that a test run may take. Each run of `python3 -m gtosc.post` spent 0.87 s of processor
time in 0.28 s.

The cause is the OpenBLAS library inside numpy, which starts one worker thread for every core when
numpy is imported, even though nothing in the measurements calls it.

`gtosc.post` now sets `OPENBLAS_NUM_THREADS=1` before it imports numpy, unless the caller has set
it already. A run then takes 0.14 s of processor time, and the tests run in under 4 s on one
core. Any other command that imports numpy can do the same.
