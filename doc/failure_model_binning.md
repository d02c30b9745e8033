# Wide devices rejected by the model bins

A single switch instance of W = 1200 with nf = 48 stopped ngspice with "could not find a valid modelname". The kit's g5v0d10v5 models are binned on the instance width up to 100 um, and the decks run without the `hsa` compatibility mode that would bin on the finger width.

We split every wide device into repeated instances of W = 100 with nf = 4 (25 um fingers), so that both the instance width and the finger width sit in the same bin. The switches, clamps, well ties and driver devices follow this rule. Repeated instances are also what matching and the layout script expect.
