* JUNCTIONS
* The kit's cards carry no junction geometry. A fin's source or drain is one fin pitch (27 nm)
* wide and one contacted poly pitch (54 nm) long, so area and perimeter follow from nfin alone.
.func jarea(nfin) {nfin*27n*54n}
.func jperim(nfin) {2*(nfin*27n + 54n)}

* CONTROL WINDOW
* From the tuner onset to 0.2 V below the supply. The pump must hold 90% of its current over it
* at ss_hot, and the oscillator bench sweeps the same span.
.param window_lo = 0.25
.param window_hi = {vdd - 0.2}

* LAYOUT STAND-IN
* Nothing analog is drawn on this kit, so every wire capacitance, the output wire's included, is
* multiplied by wire_scale. It is 2 for sign-off; the supply-ripple study also runs 1, the schematic's
* own estimate, on a copy of the project.
.param wire_scale = 2
