Model THD against the transistors
=================================

The model's THD for the specification's input (10 kHz, 0.2 V amplitude about VREF, IY/IX = 1)
reads -83.5 dBc at tt, while the filter's transient on four extracted OTAs reads -68.6 dBc, both
from HD2 (the THD record's runs of ``make thd``, model and transistors). The stretch row, which
judges the model, asks -50 dBc, so both meet it; but the model reads 15 dB under the filter.

Cause: the model's Gm(vd) is fitted to DC sweeps of one OTA, driven on the input that each OTA
has in the filter, so it carries the static even-order term and its cancellation between the
four OTAs. That term is what the filter has at DC: its DC transfer on transistors, swept over the
same input and taken through the same spectrum, gives -85.0 dBc, within 2 dB of the model. The
rest is dynamic. At a quarter of the frequency (2.5 kHz) the transistors read -79.3 dBc in HD2,
so the even-order term the model lacks grows about in proportion to frequency, as it would
from a nonlinear charge in the OTAs that the DC fit cannot see. A trial with ideal capacitors in
place of cap_cmim, whose run folder was not kept, left HD2 where it was, so C1 and C2 are not
its source.

Fix: none yet. The model's THD stands as the model's, and the datasheet reads it with the
transistor figure beside it. A model that carries the gain cell's and the followers'
junction capacitances as functions of their voltages would be the next step; the model bench
would then need a small-signal sweep of one OTA at several input levels to fit them.
