* Deliberate decoy of the kit's corners/all.spice for the run folder tests.
* ngspice-45 reads a file of this name from its working folder before the
* kit's folder, and this include of a missing file then breaks the run.
.include "decoy-file-that-does-not-exist.spice"
