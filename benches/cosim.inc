* Integration of the whole-circuit decks with the co-simulated logic
* A slight blend of backward Euler into the trapezoidal rule (xmu below 0.5) damps the ringing that
* stopped a trim at a strobe, on the hold latch's internal nodes.
.option method=trap xmu=0.4
