* lmatch_through: the L-match taken out, for the match study (make match-grid): each port at l1 or l2
* directly, so that the sparams bench gives the line side's network alone, fine bits, line and every
* stray of the port side included; studies/match_grid.py puts the L-matches back around it.
.subckt lmatch P50 PL VSS
Rthru P50 PL 1m
.ends lmatch
