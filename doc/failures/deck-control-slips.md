# Slips in the decks' control scripts

Three benches gave no figures on their first run, each for a slip in the ngspice control language.

- The phases block bench saved only the signals it measured, so `v(vdd)[0]` had no vector and every
  threshold built on it was empty. The bench now saves v(vdd).
- The curve bench wrote `curve_$current.txt`, which ngspice reads as the variable `current.txt`. It now
  writes `curve_{$current}.txt`.
- The recover bench wrote vdd as the start marker, but vdd is already up at the first point, and the
  post refused it. The bench now writes a marker that rises at the start of the run.
