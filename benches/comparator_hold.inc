* ---------------------------------------------------------------------------
* comparator_hold.inc
* Preamp gates held at their drains for small-signal runs
* ---------------------------------------------------------------------------

* Netlist part of a deck that holds the comparator xcmp with auto-zero open,
* as it stands through a conversion, and is inlined by the model's command
* benches. The T switches then leave the gates with no DC path, so each gate
* is tied to its own drain by 10 Gohm, made silent. The hold loop then
* closes near 2 kHz, below the CDS band and far below the preamp's band.
* A weakly closed switch would not serve, because the clamp on the middle
* node of a T switch pulls it towards vddl once az_h falls below vddl, and
* 1 Tohm left the operating point unsolved at ff_cold.
rhold1  xcmp.g1   xcmp.d1   1e10 noisy=0
rhold2  xcmp.g2   xcmp.d2   1e10 noisy=0
