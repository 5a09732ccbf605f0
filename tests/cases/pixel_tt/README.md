pixel.txt is the pixel run of the model bench at tt, mismatch sample 1, copied from its run folder after
`signoff sim signoff/bramp.toml model --corner tt --samples 2 -j 1`. The deck that wrote it is
pixel.deck() in model/pixel.py, with the sense node reset 0.45 V below avdd.
