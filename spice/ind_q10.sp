* ==============================================================================
* ind_q10.sp  Lumped inductor with a Q of 10
* ==============================================================================
* The loss sits across L, not in series, so the inductor drops no DC and the
* bias replica still sees the real M1 source and drain levels.
* fq is the frequency where Q is 10. With track=1 the loss follows the
* analysis frequency instead (Q of 10 everywhere), for the stability sweep.
* q other than 10 makes the self-test's limit parts, never the product.

.subckt ind_q10 p n l=1n fq=3.5e9 track=0 q=10
L1      p n  {l}
.if (track == 1)
R1      p n  r='q*6.2831853*max(hertz, 1e8)*l'
.else
R1      p n  {q*6.2831853*fq*l}
.endif
.ends ind_q10
