# DAC: area over its budget

The drawn DAC is 0.0169 mm² (cdac.area_um2 from `signoff run signoff/cdac.toml`), against 0.013 mm² in the plan's area budget. The 180 MIM units at 6.7 um take 0.0081 mm². The rest is the 0.6 um metal5 enclosure and 1.1 um via landing of each plate, the grounded metal5 mesh between plates (8.8 um of pitch in x against the 6.7 um unit), the wider shield strips where L and M columns meet, and two channels for the M and L buses between the array and the dummy ring. The macro's 0.03 mm² still holds if the logic and the other blocks keep to their budgets (0.007 mm² together). Dropping the mesh would save about 0.002 mm² and leave the bottom-plate tracks in view of the top-plate strips; this was not done.
