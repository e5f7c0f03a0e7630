# F select without a short between VOP and VON

The F select was one control, f_odd, driving both transmission gates from
complementary level-shifter outputs. At every swap, at slot 1, one gate
closed as the other opened, and for about a nanosecond both conducted and
joined VOP to VON (about 0.3 mA). Moving the swap into the slot-0 gap upset
the hold stage at the slow corner (see the note on the slot-0 F select).

Fix: each gate now takes the control of the hold pair that drives its output,
hold_a for VOP and hold_b for VON. The old gate opens at the sample boundary,
when its pair leaves feedback, and the new one closes half a period later,
with the new pair, the stators, PM and the plate, as before. F carries no load
in that half period. The f_odd phase driver is gone from the channel.

The channel at slow (`signoff sim signoff/laucap.toml channel --corner slow`)
then read 0.348 % of gain error and 0.866 mV of reading error, against 0.226 %
and 0.885 mV with the single control (sign-off run of CI at 553d80b), and at
typical 0.201 % and 0.390 mV against 0.176 % and 0.534 mV. The gain error at
slow rose by 0.12 % and stays inside the 0.5 % that the budget gives it.
Power-down at fast read 0.080 uA (0.057 uA with VDDL at 0), the noise
estimate at slow and 125 C 0.790 uV/rtHz, and gm_offset at typical with
nominal models 0.019 mV.
