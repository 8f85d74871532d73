FAST raised two clocks after enable
===================================

FAST was first decoded from the synchronised release of EN, so it rose on the
second falling clock edge, 10 to 20 us after EN. In between, the WE amplifier
ran without its clamp while WE sat near the CE level, and GATE fell far enough
for MP_PASS to reach 74 uA at tt and 97 uA at ff_hot before the clamp caught it.
The channel bench showed it once it printed the peak MP_PASS current.

Fix: FAST is now EN gated by the charging phase, so it rises with EN itself and
falls on the 48th clock after the release. The channel bench then gave peaks
of 21, 16 and 27 uA at tt, ss_cold and ff_hot, and a project row holds the peak
under 40 uA.
