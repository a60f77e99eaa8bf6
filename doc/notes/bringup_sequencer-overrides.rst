bringup_sequencer: bring-up with codes overridden
=================================================

What was seen
-------------

With the trims and the data offset overridden from reset, as a part carried
from one temperature to another would be, the link never reached READY on
the model. OFFSET_CAL ran into its time-out at ss_hot, and CENTRE would have
too.

Cause
-----

Both searches vote on the codes that the slicers see. Under an override those
codes never move, so the trim search ends at a range end with a failed
density check and retries, and the eye scan finds its range end open and
starts again, until each time-out.

Fix
---

A trim override ends OFFSET_CAL at once, and a data offset override makes
ACQUIRE go straight to ALIGN. An override set after READY acts as before.
