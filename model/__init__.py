"""Error model of the goomix channel, after "A New Low Distortion Analog Multiplier" (Tarcan and Kuntman)."""
