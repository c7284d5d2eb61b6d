# otter7t and otter7t2 sites, written by otter_lint.layout.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE otter7t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END otter7t
SITE otter7t2
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.760 ;
END otter7t2
END LIBRARY
