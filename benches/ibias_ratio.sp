* lambent-idac ibias_ratio: each copy of ibias against its master, both at one operating point
* python/post.py ibias_ratio finds every group's fingers by their connections and prints their currents
.param iu=3.175u
.option method=gear reltol=1e-4
vgnd vss 0 0
vsup vdd 0 {vdd}

* vbn from a cascoded diode of one array unit at Iu, the array's current density; ibias's Rref joins
* iref to vbn as in the whole DAC. This diode is also the master feed's master.
iin vdd iref {iu}
xdiode_cascode iref vcn nin vss sg13_hv_nmos w=2u l=1u ng=1 m=1
xdiode nin vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1

* vcn held by a source at the level of a replica of the vcn stack fed Iu
icn vdd vcn_replica {iu}
xcn_cascode vcn_replica vcn_replica ncn_replica vss sg13_hv_nmos w=2u l=1u ng=1 m=1
xcn_triode ncn_replica vcn_replica vss vss sg13_hv_nmos w=2u l=34u ng=1 m=1
evcn vcn 0 vcn_replica 0 1

* vbs and vcs held at their levels in the whole DAC at tt, since their loads sit in the sink. vcp is
* left to ibias's own diode M3r and Rp, which set its level in the whole DAC too.
vvbs vbs 0 0.71
vvcs vcs 0 1.16

xdut vdd vss iref vbn vcn vcp vbs vcs ibias

.control
set num_threads=1
op
.endc
.end
