VERSION 5.8 ;
MACRO lup_fill_8
  CLASS CORE ;
  SIZE 3.84 BY 10.08 ;
  PIN VR
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.81 3.84 two ;
    END
  END VR
END lup_fill_8
