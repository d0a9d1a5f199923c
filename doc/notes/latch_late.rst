Latch samples after the switch has turned on
============================================

Symptom
   The aperture bench puts the latch's effective sampling instant 69 to 131 ps after the start of
   the switch gate's rise, against a window of +-5 ps. At tt the calibration still ends at the ZVS
   code, but at ss_hot and ss_cold it walks to the top of the range.

Cause
   The latch's only timing input is G_PRE. The gate starts to rise only 10 to 44 ps after G_PRE
   falls through mid-rail, and every G_PRE-clocked comparator tried needed 60 to 160 ps more to
   integrate. Sampling that late reads the drain after the channel has formed, where its sign is
   that of the switch's first current, and that sign tracks ZVS at tt only.

Fix
   Not built. The latch needs a timing tap earlier than G_PRE (an inner node of pa_drv brought out
   through pa_core) with a delay that tracks the driver, which changes the ports of pa_drv and
   pa_latch. The row ``lead`` stays pending.
