Model THD after the common mode was balanced
============================================

With the common mode balanced, the transistors' THD at 1.0 Vpp fell to -80.9, -84.4 and -78.0 dBc
(tt, ss_cold, ff_hot) and the model read -91.6, -81.8 and -80.9 dBc, 10.6 dB apart at tt against the
3 dB of row model_thd (``signoff sim`` of testbench ``model`` on f7d7af1,
extracted core).

Cause: the model carries the cells' cubic term, each cell's g1 against its input common mode and the
nodes' common-mode ripple. Before the balance the ripple set the filter's THD near -51 dBc, and the
model followed it. At tt the auxiliary pair now cancels the cubic term almost exactly (cubic ratio
0.021), so the model's THD is that small cubic, while the transistors keep a residual HD3 near
-81 dBc from a term the model does not carry. The adc sampler is not that term: the thd record with
the sampler's averaged equivalent gives -81.3 dBc at tt.

Attempt: the model's cubic was taken as the one that gives the dc sweep's third harmonic at the
cells' 0.5 V peak (a describing function) instead of a least-squares fit over +-0.5 V, since the
fifth-order term matters once the cubic is cancelled. The error moved from 10.61 to 10.16 dB at tt,
2.53 to 2.75 dB at ss_cold and 2.82 to 3.01 dB at ff_hot (``signoff sim`` of testbench ``model`` on
1afc2f0). The row stands in ``signoff/pending`` with these figures. The next candidates are the
output-voltage dependence of the cells' current, which the held-output sweeps leave out, and the
CMFB's sense pairs at the full swing.
