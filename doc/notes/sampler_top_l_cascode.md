# Sampler: top_l reset stress and its cascode

On the N side's first trial top_l rises to about VREF + VRST, 1.23 V at slow_cold, and the single top_l reset switch, whose gate is grounded in hold, saw that as Vgd, over VDD + 0.1 V (settle bench, both samplers, 2026-12-22).

A cascode NMOS with its gate at VDD now sits between top_l and the switch, so the two devices share the voltage. The cascode conducts while top_l is below VDD - Vt, so its channel and the middle node add to CpL. With 2 um devices the cdac_bridge bench read -0.157 LSB at fast_hot against the 0.14 LSB limit, and with 0.5 um devices -0.086 LSB. The 0.5 um pair is kept. Its 12 kOhm cannot follow the LSB plates when they drop at the start of track, so top_l dips to about -0.35 V for a few ns there. That dip is outside the steady windows that the bound covers and is reported as the settle bench's peak stress.
