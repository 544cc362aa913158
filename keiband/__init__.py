"""keiband: sizing, loop mathematics, measurements and trim searches of the LC bandpass modulator."""
