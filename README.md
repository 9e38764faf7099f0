# Prolinea

Prolinea is a 24 GHz up-conversion mixer IP for automotive radar transmitters on IHP SG13G2. A derivative-superposition MOS transconductance stage drives an npn13G2 switching quad, a 24 GHz LC tank and an emitter-follower buffer, with a bias generator and small control logic.

The circuit is not built yet. No figure has been measured, so there is no table of results. Every row of the specification stands open in `signoff/pending`.

## Commands

Run the main job (today only the sign-off ledger, since no bench exists yet):

    bash scripts/test

Pass the tests:

    bash .ci/run

## Tools

The project needs `signoff`, its sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. It also uses ngspice, xschem and Yosys with the IHP SG13G2 kit under PDK_ROOT.
