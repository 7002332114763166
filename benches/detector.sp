* Detector model
* The photocurrent enters at photo (the bench's source pushes it into a 0 V sense). A prompt share leaves the pad at
* once; the rest diffuses through four RC branches with poles from 0.1 to 1 GHz before it reaches the junction. The
* branches are the specification's channel and keep their values at every corner; only the junction and the pad
* capacitance at the pad scale with cfac.
.subckt detector photo pad

* sense the photocurrent
Vsense photo 0 0

* prompt share
Fprompt pad 0 Vsense 0.147

* diffusion branches, 1 kohm each
Fdiff1 0 diff1 Vsense 0.331
Rdiff1 diff1 0 1k
Cdiff1 diff1 0 1.5915p
Gdiff1 pad 0 diff1 0 1m
Fdiff2 0 diff2 Vsense 0.235
Rdiff2 diff2 0 1k
Cdiff2 diff2 0 0.73872p
Gdiff2 pad 0 diff2 0 1m
Fdiff3 0 diff3 Vsense 0.168
Rdiff3 diff3 0 1k
Cdiff3 diff3 0 0.34286p
Gdiff3 pad 0 diff3 0 1m
Fdiff4 0 diff4 Vsense 0.119
Rdiff4 diff4 0 1k
Cdiff4 diff4 0 0.15915p
Gdiff4 pad 0 diff4 0 1m

* junction and pad with ESD
Cjunction pad 0 {480f*cfac}
Cpad pad 0 {150f*cfac}
.ends detector
