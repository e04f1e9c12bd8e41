VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lup_fill_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lup_fill_8 0 0 ;
  SIZE 3.84 BY 10.08 ;
  SYMMETRY X Y ;
  SITE lup_site ;
  PIN VBB
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 7.67 3.84 7.87 ;
    END
  END VBB
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.09 3.84 8.29 ;
    END
  END VCAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.77 3.84 10.39 ;
      LAYER Metal3 ;
        RECT 0 9.03 3.84 11.13 ;
    END
  END VCC
  PIN VCS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.37 3.84 1.57 ;
    END
  END VCS
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 -1.05 3.84 1.05 ;
    END
  END VEE
  PIN VR
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.81 3.84 2.81 ;
    END
  END VR
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.31 3.84 0.31 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 1.055 9.475 1.345 9.975 ;
      RECT 2.975 9.475 3.265 9.975 ;
  END
END lup_fill_8

END LIBRARY
