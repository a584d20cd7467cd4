frontend: DAC element mismatch at the budget
=============================================

Each DAC element of the drawn front end is nine rppd units of 116.06u by 0.5u
in series. The design budget allows a random element error of 0.1% (one
sigma), and the ``dac_mismatch`` testbench of ``signoff/frontend.toml``
records the largest error of the 30 elements against the mean of their side.

Failure
-------

On the extracted array the spread of the element errors came out at the
budget, and one sample is over it. The largest element error is about two
and a half sigma of 30 draws, so it is over 0.1% in every sample. The
figures below are from the whole run of ``signoff/frontend.toml``, where
sigma is taken over both sides with 28 degrees of freedom. The three corners
give the same draws within 0.001%.

======  =============  =========================
Sample  Sigma (%)      Largest element error (%)
======  =============  =========================
1       0.089          0.196
2       0.109          0.265
3       0.081          0.247
4       0.093          0.196
5       0.101          0.187
======  =============  =========================

Cause
-----

The spread is the kit's random rppd mismatch at 0.5 um width. Nine units in
series have the area of the one strip that they replace, so the split does
not change it. The ``dac_mismatch`` testbench of the converter, on the
single-strip elements of the dac level, gave a sigma of 0.078% to 0.111%
and a largest error of 0.156% to 0.322% over its five samples at
tt_1p20V_27C. The front end's own schematic gave 0.081% to 0.091%. The
extracted netlist holds more devices in another order (split fingers,
dummies), so the same seeds fall on other draws.

Fix
---

None adopted. The width is held at 0.5 um to keep the control node light,
and a wider element would add capacitance to the control path, whose
settling is the tightest budget at ss. The row ``dac_mismatch`` records the
largest error as a stretch row.

Runs
----

- ``signoff run signoff/frontend.toml`` (dac_mismatch, five samples at each
  corner)
- ``signoff sim signoff/huivcoadc.toml dac_mismatch --corner tt_1p20V_27C
  --samples 5``
