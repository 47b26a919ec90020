* Mounting of the IP on its carrier, between its pins and the bench's plane (node 0).
* The including deck sets .param mount: 1 for the estimates, 2 for twice them.
* Le1 and Le2 reach the plane through via stacks of their own beside the coils, and
* the core's vss2 through a strap of its own. The mixer shares vcc and vss, and its
* emitter coil has a via stack of its own too.
lw_vcc supply vcc_feed {20p*mount}              ; estimated wire load, vcc feed
rw_vcc vcc_feed vcc {0.1*mount}                 ; estimated wire load
lw_vss vss vss_strap {20p*mount}                ; estimated wire load, core vss strap and vias
rw_vss vss_strap 0 {0.1*mount}                  ; estimated wire load
lw_vss2 vss2 vss2_strap {20p*mount}             ; estimated wire load, core vss2 strap and vias
rw_vss2 vss2_strap 0 {0.1*mount}                ; estimated wire load
lw_le1 vss_le1 0 {5p*mount}                     ; estimated wire load, Le1's via stack
lw_le2 vss_le2 0 {5p*mount}                     ; estimated wire load, Le2's via stack
lw_leg vss_leg 0 {5p*mount}                     ; estimated wire load, the mixer's emitter coil via stack
