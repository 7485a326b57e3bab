# Measurements on ngspice waveforms
