* The detector's strobe contract (blocks/detector/README.md, "Strobe and trim"): one source for
* every bench that strobes the detector or trims it.
*   tstrobe  vcon low time of one strobe (sense; the latch follows INV1)
*   tvr      vcon edge time
*   tdec     from vcon rising (latch closed) to the first write edge it may steer
*   vtest    supply at which the tester picks the trim code (27 C): the die's code is the last
*            code, counting up, whose strobed decision at vtest is still half drive
.param tstrobe=20n tvr=0.2n tdec=2n vtest=3.47
