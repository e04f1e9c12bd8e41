VERSION 5.8 ;
MACRO lup_fill_8
  CLASS CORE ;
  PIN VR
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.81 3.84 2.81 ;
    END
  END VR
END lup_fill_8
