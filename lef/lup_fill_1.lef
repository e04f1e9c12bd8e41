VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lup_fill_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lup_fill_1 0 0 ;
  SIZE 0.48 BY 10.08 ;
  SYMMETRY X Y ;
  SITE lup_site ;
  PIN VBB
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 7.67 0.48 7.87 ;
    END
  END VBB
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.09 0.48 8.29 ;
    END
  END VCAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.77 0.48 10.39 ;
      LAYER Metal3 ;
        RECT 0 9.03 0.48 11.13 ;
    END
  END VCC
  PIN VCS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.37 0.48 1.57 ;
    END
  END VCS
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 -1.05 0.48 1.05 ;
    END
  END VEE
  PIN VR
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.81 0.48 2.81 ;
    END
  END VR
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.31 0.48 0.31 ;
    END
  END VSS
END lup_fill_1

END LIBRARY
