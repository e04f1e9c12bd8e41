VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lup_fill_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lup_fill_4 0 0 ;
  SIZE 1.92 BY 10.08 ;
  SYMMETRY X Y ;
  SITE lup_site ;
  PIN VBB
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 7.67 1.92 7.87 ;
    END
  END VBB
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.09 1.92 8.29 ;
    END
  END VCAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.77 1.92 10.39 ;
      LAYER Metal3 ;
        RECT 0 9.03 1.92 11.13 ;
    END
  END VCC
  PIN VCS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.37 1.92 1.57 ;
    END
  END VCS
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 -1.05 1.92 1.05 ;
    END
  END VEE
  PIN VR
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.81 1.92 2.81 ;
    END
  END VR
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.31 1.92 0.31 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 1.055 9.475 1.345 9.975 ;
  END
END lup_fill_4

END LIBRARY
