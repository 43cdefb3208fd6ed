Low-gain arrangements at tt
===========================

Written by `python3 -m thetalin.mode_candidates` (make mode-candidates), outside CI. Plain ngspice at tt, 1.8 V, 27 C, with the drawn blocks extracted and each candidate's own cells from schematic (spice/candidates). Gain is from source EMF to rf_out at 2.44 GHz with the mixer load, noise figure from .noise at 2.44 GHz. The high-gain loss is against the candidate with no low-gain devices at the same code. The peak columns come from the current map (code 31, reference current scaled 0.25 to 2.5, -35 and -30 dBm per tone) with lg low.

.. list-table::
   :header-rows: 1

   * - Candidate
     - High gain at codes 0 / 16 / 31 (dB)
     - High gain lost at codes 0 / 31 (dB)
     - Low gain at codes 0 / 16 / 31 (dB)
     - NF at code 0, high gain (dB)
     - Map peak, -30 dBm (dBm at mA)
     - Highest valid map point (dBm at mA)
     - Interior maxima
   * - gainstep_none: no low-gain devices (reference)
     - 13.32 / 15.05 / 15.88
     - +0.00 / +0.00
     - 13.32 / 15.05 / 15.88
     - 2.9897
     - +3.52 at 2.88
     - +3.48 at 3.27
     - 1
   * - gainstep_steer: current steering in the cascode, 2 + 9 + 9 devices
     - 14.90 / 16.67 / 17.57
     - -1.59 / -1.69
     - 0.69 / 2.58 / 3.54
     - 2.8665
     - -1.36 at 3.26
     - -1.58 at 3.26
     - 2
   * - gainstep_rfout: nfet shunt at rf_out, off gate at 0 V like rf_out, Ld 5.6 nH
     - 13.01 / 14.75 / 15.59
     - +0.30 / +0.29
     - -4.82 / -2.77 / -1.70
     - 2.9901
     - +2.79 at 3.27
     - +3.08 at 3.27
     - 1
   * - design: nfet shunt on the tap of Cout (lna_gainstep), Ld 5.4 nH
     - 13.27 / 15.00 / 15.83
     - +0.04 / +0.05
     - -4.54 / -2.45 / -1.35
     - 2.9881
     - +3.62 at 2.88
     - +3.19 at 3.27
     - 1
