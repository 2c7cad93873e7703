# A planted layout fault hidden by a stale view

In the CI run of commit 06f677d the array's planted fault (the RWL strap stopped one row short)
passed lvs, so the array's configuration failed its faults check. The fault is built in a copy of
the tree with `make layout`, and the copy carries the views of the main build. Since `make layout`
became one target a block, it removed only each block's GDS and log before drawing. The array
script loads `array.mag` before it paints, so it found the full strap of the main build and drew
the short one on top of it, and the patched array still had the whole strap.

Fix: `make layout` empties `build/layout` first, as it did before the split, and a single block's
target also removes its own `.mag`. A whole `signoff run signoff/array.toml` then caught the fault
(lvs), and the drawn GDS of every block compared equal, shape for shape, with those of the build
before the change.
