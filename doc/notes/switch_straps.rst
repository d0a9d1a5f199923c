Drawn switch over the sizing study's on-resistance at ss_hot
=============================================================

Symptom
   The drawn pa_sw gives 0.763 ohm at 25 mV drain and the gate at VDD at ss_hot, against the
   0.742 ohm that the sizing study takes for the 1.5 mm switch there (790 ohm um at tt, times
   1.41). The other corners give 0.554 ohm (tt), 0.555 (ss_cold) and 0.362 (ff_cold). Run:
   ``signoff run signoff/pa_sw.toml``, extracted layout with the strap estimate.

Cause
   The schematic alone gives 0.722 ohm at ss_hot (``signoff sim signoff/pa_sw.toml ron
   --schematic``), which leaves 0.020 ohm for everything between the diffusion contacts and the
   ports. The strap estimate of ``layout/pa_sw.tcl`` is 0.021 ohm on the drain and 0.018 ohm on
   the source. The contact and via columns of the 5 um fingers take 0.013 ohm of that by
   themselves (14 contacts and 14 vias on each strip, 150 drain and 152 source strips), so no
   strapping of these fingers fits in 0.020 ohm. The rest is the metal along the strips and
   the buses, which are taken at their centres.

Fix
   The first layout ran the strips 1.5 um past the gate contacts before they met their buses.
   The buses now start 0.3 um from the diffusion and cover the gate bars, which removed that run,
   and the estimate above is from that layout. The sizing study's ss_hot ratio of 1.41 was itself
   below the kit's (finding T3), and the study now takes 1014/645 = 1.57 from the kit's DC runs,
   so the row ``ron`` of ``signoff/pa_sw.toml`` holds the switch to the study's ss_hot value of
   0.83 ohm, which the drawn switch meets at 0.763 ohm.
