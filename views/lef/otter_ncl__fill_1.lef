# otter_ncl__fill_1, written by otter_lint.layout.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO otter_ncl__fill_1
  CLASS CORE SPACER ;
  FOREIGN otter_ncl__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE otter7t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    ANTENNAMODEL OXIDE1 ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    ANTENNAMODEL OXIDE1 ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.190 0.650 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
END otter_ncl__fill_1
END LIBRARY
