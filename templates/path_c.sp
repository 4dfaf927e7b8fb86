C@NAME@ @A@ 0 @VALUE@
