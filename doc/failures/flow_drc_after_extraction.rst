Routing DRC read after the final extraction
===========================================

The flow's final report step first ran the router's DRC check (drt::check_drc) and the antenna check in
its own session, after the extraction for the final SPEF. The DRC check reported 857 violations (308
shorts, 492 minimum-area and 57 spacing errors) on a layout that the detailed router had finished with
none. The extraction rewrites the wires in the database, and the checker then reads them wrongly.

The checks now run in a session of their own on 6_final.odb as written (flow/violations.tcl), and read 0
routing and 0 antenna violations on the same layout. A test layout with a Metal2 obstruction placed over a
routed cell gave 6 shorts in that session, so the checker is not blind there.
