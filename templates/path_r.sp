R@NAME@ @A@ @B@ @VALUE@
