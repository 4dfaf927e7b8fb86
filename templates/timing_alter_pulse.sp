alter @v@ID@[pulse] = [ @V1@ @V2@ @TD@ @TR@ @TF@ @PW@ @PER@ ]
