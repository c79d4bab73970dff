#!/bin/sh
# Stand-in for ngspice whose power-up stops with a timestep too small at every accuracy
echo "doAnalyses: TRAN:  Timestep too small; time = 1.035e-05, timestep = 1.25e-19"
exit 0
