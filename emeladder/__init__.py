"""emeladder: 10-bit current-sink trim DAC on IHP SG13G2."""
