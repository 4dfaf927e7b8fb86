* the routed wire of the timing path (cells/path, extracted by Magic):
* @R@ ohm, @C@ F, as @N@ equal pi sections (the route is one width of met2)
.subckt ircap_path_wire @P0@ @PN@
@ELEMENTS@
.ends
