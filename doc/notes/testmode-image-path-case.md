# Controller image not found in a clone with capitals in its path

## Symptom

In a fresh clone under a folder whose name holds capitals, testmode_zero failed at every corner with "DONE rose 0 times". The ngspice log began with "Unable to open input file" for the controller image, and d_cosim ran with no inputs and no outputs. The same commit passed in clones under lower-case paths.

## Cause

ngspice lower-cases the deck it reads, and with it the path in d_cosim's sim_args. While testmode_zero was a deck bench, signoff handed the image to ngspice through a lower-case link in the run folder. When testmode_zero became a command bench that writes its own deck (`hibmon.testmode --run`), the deck named the image by its full path, which ngspice then could not find. The log's message was not among the lines that void a run, so the missing image showed only as a missing DONE.

## Fix

`hibmon.testmode` now links each controller image into the run folder under a lower-case name and points sim_args at the link, and "unable to open" voids a run. A pytest case checks both.
