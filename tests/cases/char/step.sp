* ----------------------------------------------------------------------------
* step.sp   Stand-in circuit of the bisection tests
* ----------------------------------------------------------------------------

* A source whose step each trial moves to x, into a resistor
vd d 0 pwl(0 0 1 0)
rd d 0 1k
