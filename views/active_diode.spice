* Behavioural view of the active diode for system simulation; needs build/veriloga/active_diode.osl
* loaded through OSDI and a model card active_diode_model of type active_diode that sets its corner.
.subckt active_diode A K VDDC VSS PH INH
nbehaviour A K VDDC VSS PH INH active_diode_model
.ends active_diode
