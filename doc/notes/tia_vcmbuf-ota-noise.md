# tia_vcmbuf: first OTA too noisy

The first follower had a 40u/1u pair and a 14u/2u NMOS load on a 30 uA tail. With the filter in place it gave 17.7 nV/rtHz at 1 MHz at tt. The pair ran at gm/Id of 16, and the load's gm was nearly that of the pair. The pair is now 160u/0.5u (gm/Id about 27) and the load 20u/4u, which halves the load's share and keeps its Vdsat below vcm at every corner. The output noise is now 12.4 nV/rtHz to 12.5 nV/rtHz at the three corners on the same 30 uA. A fourth tail unit would bring it to about 11.5 nV/rtHz but puts the follower right at its 40 uA budget.
