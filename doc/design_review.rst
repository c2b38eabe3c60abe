Second review of the plan: the cases that held
==============================================

A second review read the plan and the specification and simulated nothing. Each case
below was checked against the first cut; this page keeps, in the project's own words, the cases that
held for the plan, and what now guards each. The review table (``doc/review.md``) carries their state.

C1. lv |Vds| must be taken to M1's own source
---------------------------------------------
The plan took lv |Vds| as max |v(X)|, X to bench ground. M1's source is the core's ground, which
reaches bench ground through L_gnd (0.1 to 0.3 nH); when M1's current falls from its peak in about a
quarter period, L di/dt moves that ground by about 0.1 to 0.2 V while X rises. Taken to bench ground,
the figure reads low by as much as the lv rows' margin. Held for the plan. Now: ``bench/stress.py``
takes lv |Vds| as max |v(X) - v(VSSI)|, VSSI being the core side of L_gnd (a port of pa_core, so the
probe survives extraction).

C2. M2's bulk needs its own ground port
---------------------------------------
The plan gave pa_cg_hv only VSSC, the VG2 capacitor's return, as a ground, so M2's bulk and the rsil
bodies would have sat on VSSC: in the schematic M2's drain-bulk current then flows through L_c, and
once drawn the substrate taps short VSSC to VSS, putting L_c and L_gnd in parallel. Held for the plan.
Now: pa_cg_hv has the ports X D VG2 VDD VR VSS VSSC; M2's bulk and the rsil bodies are on VSS; only
the VG2 capacitor CG and its damping branch (RD, CD) return to VSSC. The layout must keep substrate
taps off VSSC (pending with the drawn core).

C3. One P1dB for every bench
----------------------------
The plan defined P1dB only for psweep; a stress bench finding its own P1dB from a short sweep that
starts inside the expansion region would apply about 1 to 2 dB less drive than "3 dB beyond P1dB".
Held for the plan: the first cut expands its gain by 0.3 to 1.7 dB depending on the corner. Now:
``bench/rfmeas.py`` holds the one P1dB search of both benches: the gain reference is the lowest
step, which must lie at least 20 dB below the P1dB found (else the bench fails), and P1dB is the
first drive above the gain's peak where the gain is 1 dB below that reference. Each bench prints
ref_backoff_db, held >= 20 dB by the rows psweep_reference_backoff and stress_reference_backoff.
