# QA grid case: one macro with every kind of LEF coordinate, all on the 0.005 um grid
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE case7t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END case7t
MACRO case_cell
  CLASS CORE ;
  FOREIGN case_cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE case7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.515 0.315 1.885 ;
        POLYGON 0.605 0.515 0.775 0.515 0.775 1.125 0.605 1.125 ;
    END
  END A
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.190 1.110 2.570 ;
    END
  END VPB
  OBS
    LAYER met1 ;
      RECT 0.000 -0.240 0.920 0.240 ;
  END
END case_cell
END LIBRARY
