* navec board and package

* Every off-core L and C carries ESR = X/20 at 1.95 GHz (Q = 20).
* Bondwires are 1 nH and 0.1 ohm each; RFOUT uses four in parallel.

.param f0 = 1.95e9
.param w0 = {6.283185307*f0}

* output network defaults are the load-pull's choice; the load-pull passes its own
.subckt board RFIN RFOUT EN VDRV VSS RFSRC ENSRC VDRVSRC VDDPA OUT
+ lfeed=0.8364n cser=10p lser=2.077n ltrap=2n ctrap=0.8327p cshunt=1.507p

* RF source, 50 ohm
Rsrc RFSRC rfb 50
Lbin rfb rfb1 1n
Rbin rfb1 RFIN 0.1

* enable line
Ren ENSRC enb 100
Lben enb enb1 1n
Rben enb1 EN 0.1

* driver supply with board decoupling
Rvdrv VDRVSRC vdrvb 0.05
Cdrv1 vdrvb vdrvc 100n
Rdrv1 vdrvc 0 {1/(w0*100n)/20}
Cdrv2 vdrvb vdrvd 100p
Rdrv2 vdrvd 0 {1/(w0*100p)/20}
Lbdrv vdrvb vdrv1 1n
Rbdrv vdrv1 VDRV 0.1

* ground return through the exposed paddle
Lgnd VSS gnd1 0.1n
Rgnd gnd1 0 0.01

* drain supply with board decoupling
Cpa1 VDDPA vpac 100n
Rpa1 vpac 0 {1/(w0*100n)/20}
Cpa2 VDDPA vpad 100p
Rpa2 vpad 0 {1/(w0*100p)/20}

* feed inductor
Lfeed VDDPA fd1 {lfeed}
Rfeed fd1 drn {w0*lfeed/20}

* drain bondwires, four in parallel
Lbout drn drn1 0.25n
Rbout drn1 RFOUT 0.025

* series resonator
Cser drn s1 {cser}
Rcser s1 s2 {1/(w0*cser)/20}
Lser s2 s3 {lser}
Rlser s3 OUT {w0*lser/20}

* 2f0 trap to ground, capacitive at f0
Ltrap OUT t1 {ltrap}
Rltrap t1 t2 {w0*ltrap/20}
Ctrap t2 t3 {ctrap}
Rctrap t3 0 {1/(w0*ctrap)/20}

* shunt capacitor of the match
Cshunt OUT h1 {cshunt}
Rcshunt h1 0 {1/(w0*cshunt)/20}

* 50 ohm load
Rload OUT 0 50

.ends board
