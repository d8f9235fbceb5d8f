"""halswing: measurements on the die-to-die data slice's ngspice waveforms."""
