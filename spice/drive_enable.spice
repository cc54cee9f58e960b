* drive_enable
.subckt drive_enable track enable disable vdd vss

* release delay
* starved on the released edges only: the drivers turn on after the sampling switches are
* off, while a rising track disables them at once. the long devices sit on the output side
* so that their channel charge cannot jump onto the output when the short device turns on.
xmd1p track_1p track vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmd1s track_1 vss track_1p vdd sg13_lv_pmos w=0.15u l=6u
xmd1n track_1 track vss vss sg13_lv_nmos w=0.15u l=0.13u
xmd2p track_late track_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmd2s track_late vdd track_2n vss sg13_lv_nmos w=0.15u l=6u
xmd2n track_2n track_1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* held = nor(track, track_late), low from the rise of track to the end of the release delay
xmea held_mid track vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmeb held track_late held_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xmec held track vss vss sg13_lv_nmos w=0.3u l=0.13u
xmed held track_late vss vss sg13_lv_nmos w=0.3u l=0.13u

* outputs
* enable and disable each drive the gates of eleven drivers and their wiring (about 25 fF),
* so they are buffered to keep the release within a few hundred ps of the starved edge
xmfp disable held vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmfn disable held vss vss sg13_lv_nmos w=0.3u l=0.13u
xmgp enable disable vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmgn enable disable vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends drive_enable
