VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lup_term100
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lup_term100 0 0 ;
  SIZE 15.36 BY 10.08 ;
  SYMMETRY X Y ;
  SITE lup_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.54 5.84 6.34 6.24 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.54 2.72 6.34 3.32 ;
    END
  END A_N
  PIN VBB
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 7.67 15.36 7.87 ;
    END
  END VBB
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.09 15.36 8.29 ;
    END
  END VCAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.77 15.36 10.39 ;
      LAYER Metal3 ;
        RECT 0 9.03 15.36 11.13 ;
    END
  END VCC
  PIN VCS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.37 15.36 1.57 ;
    END
  END VCS
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 -1.05 15.36 1.05 ;
    END
  END VEE
  PIN VR
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.81 15.36 2.81 ;
    END
  END VR
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.31 15.36 0.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2 0.31 3 1.78 ;
      RECT 0.43 1.78 9.11 2.04 ;
      RECT 1.46 2.77 6.42 3.07 ;
      RECT 7.815 3.465 8.545 3.58 ;
      RECT 7.62 3.58 8.545 3.675 ;
      RECT 7.62 3.675 8.08 3.84 ;
      RECT 1.46 4 6.42 4.305 ;
      RECT 1.46 4.305 8.065 4.515 ;
      RECT 1.46 4.515 6.42 4.96 ;
      RECT 1.46 5.89 6.42 6.19 ;
      RECT 7.62 7.14 8.08 7.245 ;
      RECT 7.295 7.245 8.08 7.4 ;
      RECT 7.295 7.4 8.025 7.455 ;
      RECT 0.43 2.04 0.69 8.15 ;
      RECT 8.85 2.04 9.11 8.15 ;
      RECT 0.43 8.15 9.11 8.41 ;
    LAYER Metal2 ;
      RECT 7.82 4.26 8.02 4.31 ;
      RECT 8.3 3.42 8.5 4.31 ;
      RECT 13.58 4.265 13.78 4.31 ;
      RECT 7.82 4.31 13.78 4.51 ;
      RECT 13.58 4.51 13.78 4.555 ;
      RECT 7.82 4.51 8.02 4.56 ;
      RECT 8.88 6.57 9.08 7.29 ;
      RECT 7.34 7.2 7.54 7.67 ;
      RECT 7.295 7.67 7.585 8.17 ;
      RECT 1.055 9.475 1.345 9.975 ;
      RECT 2.975 9.475 3.265 9.975 ;
      RECT 4.895 9.475 5.185 9.975 ;
      RECT 6.815 9.475 7.105 9.975 ;
      RECT 8.735 9.475 9.025 9.975 ;
      RECT 10.655 9.475 10.945 9.975 ;
      RECT 12.575 9.475 12.865 9.975 ;
      RECT 14.495 9.475 14.785 9.975 ;
    LAYER Metal3 ;
      RECT 13.32 4.31 14.04 4.51 ;
      RECT 8.62 6.83 9.34 7.03 ;
    LAYER Metal4 ;
      RECT 13.58 4.05 13.78 4.77 ;
      RECT 8.88 6.57 9.08 7.29 ;
    LAYER Metal5 ;
      RECT 13.37 4.1 13.99 4.72 ;
      RECT 0.4 0.6 12.7 9.5 ;
    LAYER TopMetal1 ;
      RECT 1.51 1.27 11.59 3.59 ;
      RECT 1.51 3.59 14.5 5.23 ;
      RECT 1.51 5.23 11.59 8.83 ;
  END
END lup_term100

END LIBRARY
