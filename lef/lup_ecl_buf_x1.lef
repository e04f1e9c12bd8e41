VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lup_ecl_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lup_ecl_buf_x1 0 0 ;
  SIZE 118.08 BY 10.08 ;
  SYMMETRY X Y ;
  SITE lup_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.74 2.7 9.94 3.8 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 108.14 2.7 108.34 3.8 ;
    END
  END A_N
  PIN VBB
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 7.67 118.08 7.87 ;
    END
  END VBB
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.09 118.08 8.29 ;
    END
  END VCAS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.77 118.08 10.39 ;
      LAYER Metal3 ;
        RECT 0 9.03 118.08 11.13 ;
    END
  END VCC
  PIN VCS
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.37 118.08 1.57 ;
    END
  END VCS
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 -1.05 118.08 1.05 ;
    END
  END VEE
  PIN VR
    DIRECTION INOUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.81 118.08 2.81 ;
    END
  END VR
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.31 118.08 0.31 ;
    END
  END VSS
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 85.38 5.4 85.98 8.9 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.1 5.4 32.7 8.9 ;
    END
  END Z_N
  OBS
    LAYER Metal1 ;
      RECT 41.57 0.31 76.05 0.57 ;
      RECT 55.425 0.895 55.715 1.105 ;
      RECT 50.255 1.305 51.775 1.33 ;
      RECT 45.28 1.33 55.28 1.49 ;
      RECT 50.255 1.49 51.775 1.515 ;
      RECT 6.37 0.31 6.63 1.79 ;
      RECT 29.57 0.31 29.83 1.79 ;
      RECT 88.25 0.31 88.51 1.79 ;
      RECT 111.45 0.31 111.71 1.79 ;
      RECT 42.1 1.05 43.06 1.85 ;
      RECT 43.3 1.05 44.2 1.85 ;
      RECT 56.88 1.29 57.78 1.85 ;
      RECT 71.4 1.29 72.38 1.85 ;
      RECT 72.8 1.05 73.7 1.85 ;
      RECT 73.94 1.05 74.9 1.85 ;
      RECT 0.57 1.79 41.18 2.05 ;
      RECT 76.9 1.79 117.51 2.05 ;
      RECT 46.255 2.185 47.775 2.21 ;
      RECT 45.28 2.21 55.28 2.37 ;
      RECT 46.255 2.37 47.775 2.395 ;
      RECT 50.255 3.065 51.775 3.09 ;
      RECT 56.4 2.61 57.3 3.17 ;
      RECT 70.5 2.61 71.86 3.17 ;
      RECT 45.28 3.09 55.28 3.25 ;
      RECT 50.255 3.25 51.775 3.275 ;
      RECT 2.625 3.54 4.575 3.78 ;
      RECT 8.425 3.54 10.375 3.78 ;
      RECT 14.225 3.54 16.175 3.78 ;
      RECT 20.025 3.54 21.975 3.78 ;
      RECT 25.825 3.54 27.775 3.78 ;
      RECT 31.625 3.54 39.125 3.78 ;
      RECT 78.955 3.54 86.455 3.78 ;
      RECT 90.305 3.54 92.255 3.78 ;
      RECT 96.105 3.54 98.055 3.78 ;
      RECT 101.905 3.54 103.855 3.78 ;
      RECT 107.705 3.54 109.655 3.78 ;
      RECT 113.505 3.54 115.455 3.78 ;
      RECT 46.255 3.945 47.775 3.97 ;
      RECT 45.28 3.97 55.28 4.13 ;
      RECT 46.255 4.13 47.775 4.155 ;
      RECT 50.255 4.825 51.775 4.85 ;
      RECT 45.28 4.85 55.28 5.01 ;
      RECT 50.255 5.01 51.775 5.035 ;
      RECT 3.25 4.015 3.95 5.57 ;
      RECT 9.05 4.015 9.75 5.57 ;
      RECT 14.85 4.015 15.55 5.57 ;
      RECT 20.65 4.015 21.35 5.57 ;
      RECT 26.45 4.015 27.15 5.57 ;
      RECT 32.25 4.015 32.95 5.57 ;
      RECT 34.1 4.015 34.8 5.57 ;
      RECT 35.95 4.015 36.65 5.57 ;
      RECT 37.8 4.015 38.5 5.57 ;
      RECT 79.58 4.015 80.28 5.57 ;
      RECT 81.43 4.015 82.13 5.57 ;
      RECT 83.28 4.015 83.98 5.57 ;
      RECT 85.13 4.015 85.83 5.57 ;
      RECT 90.93 4.015 91.63 5.57 ;
      RECT 96.73 4.015 97.43 5.57 ;
      RECT 102.53 4.015 103.23 5.57 ;
      RECT 108.33 4.015 109.03 5.57 ;
      RECT 114.13 4.015 114.83 5.57 ;
      RECT 46.255 5.705 47.775 5.73 ;
      RECT 56.42 3.88 56.68 5.84 ;
      RECT 45.28 5.73 55.28 5.89 ;
      RECT 46.255 5.89 47.775 5.915 ;
      RECT 2.675 5.81 4.525 6.05 ;
      RECT 8.475 5.81 10.325 6.05 ;
      RECT 14.275 5.81 16.125 6.05 ;
      RECT 20.075 5.81 21.925 6.05 ;
      RECT 25.875 5.81 27.725 6.05 ;
      RECT 90.355 5.81 92.205 6.05 ;
      RECT 96.155 5.81 98.005 6.05 ;
      RECT 101.955 5.81 103.805 6.05 ;
      RECT 107.755 5.81 109.605 6.05 ;
      RECT 113.555 5.81 115.405 6.05 ;
      RECT 42.6 5.82 43.76 6.12 ;
      RECT 73.24 5.82 74.4 6.12 ;
      RECT 31.675 5.82 39.075 6.26 ;
      RECT 79.005 5.82 86.405 6.26 ;
      RECT 50.255 6.585 51.775 6.61 ;
      RECT 45.28 6.61 55.28 6.77 ;
      RECT 50.255 6.77 51.775 6.795 ;
      RECT 46.255 7.465 47.775 7.49 ;
      RECT 45.28 7.49 55.28 7.65 ;
      RECT 46.255 7.65 47.775 7.675 ;
      RECT 0.57 2.05 0.83 8 ;
      RECT 6.37 2.05 6.63 8 ;
      RECT 12.17 2.05 12.43 8 ;
      RECT 17.97 2.05 18.23 8 ;
      RECT 23.77 2.05 24.03 8 ;
      RECT 29.57 2.05 29.83 8 ;
      RECT 40.92 2.05 41.18 8 ;
      RECT 76.9 2.05 77.16 8 ;
      RECT 88.25 2.05 88.51 8 ;
      RECT 94.05 2.05 94.31 8 ;
      RECT 99.85 2.05 100.11 8 ;
      RECT 105.65 2.05 105.91 8 ;
      RECT 111.45 2.05 111.71 8 ;
      RECT 117.25 2.05 117.51 8 ;
      RECT 0.57 8 41.18 8.26 ;
      RECT 76.9 8 117.51 8.26 ;
      RECT 55.49 1.105 55.65 8.29 ;
      RECT 50.255 8.345 51.775 8.37 ;
      RECT 45.28 8.37 55.28 8.53 ;
      RECT 56.42 6.58 56.68 8.54 ;
      RECT 71.12 3.88 71.38 8.54 ;
      RECT 50.255 8.53 51.775 8.555 ;
      RECT 42.06 7.34 42.86 8.74 ;
      RECT 44.12 7.34 44.92 8.74 ;
      RECT 72.7 7.34 73.5 8.74 ;
      RECT 74.76 7.34 75.56 8.74 ;
      RECT 41.57 0.57 41.83 9.29 ;
      RECT 75.79 0.57 76.05 9.29 ;
      RECT 41.57 9.29 76.05 9.55 ;
    LAYER Metal2 ;
      RECT 41.9 1.15 42.83 1.305 ;
      RECT 74.49 1.15 76.18 1.305 ;
      RECT 56.2 0.2 57.4 1.425 ;
      RECT 41.9 1.305 42.93 1.595 ;
      RECT 74.18 1.305 76.18 1.595 ;
      RECT 43.5 0.2 44.3 1.6 ;
      RECT 72.77 0.2 73.57 1.6 ;
      RECT 55.47 0.855 55.67 1.615 ;
      RECT 56.2 1.425 57.54 1.715 ;
      RECT 71.52 1.425 72.13 1.715 ;
      RECT 41.9 1.595 42.83 1.75 ;
      RECT 74.49 1.595 76.18 1.75 ;
      RECT 71.53 1.715 72.13 3.005 ;
      RECT 103.06 2.825 106.255 3.005 ;
      RECT 70.6 2.745 71.21 3.035 ;
      RECT 11.825 2.825 15.02 3.175 ;
      RECT 103.06 3.005 106.385 3.175 ;
      RECT 71.52 3.005 72.13 3.295 ;
      RECT 105.775 3.175 106.385 3.295 ;
      RECT 30.6 2.7 32.6 3.3 ;
      RECT 85.48 2.7 87.48 3.3 ;
      RECT 11.825 3.175 12.175 3.425 ;
      RECT 70.605 3.035 71.205 3.425 ;
      RECT 14.67 3.175 15.02 3.515 ;
      RECT 32 3.3 32.6 3.515 ;
      RECT 85.48 3.3 86.08 3.515 ;
      RECT 103.06 3.175 103.41 3.515 ;
      RECT 2.815 3.515 3.425 3.52 ;
      RECT 20.3 3.515 20.5 3.52 ;
      RECT 27.26 3.515 27.46 3.52 ;
      RECT 90.62 3.515 90.82 3.52 ;
      RECT 97.58 3.515 97.78 3.52 ;
      RECT 114.655 3.515 115.265 3.52 ;
      RECT 11.695 3.425 12.305 3.715 ;
      RECT 70.6 3.425 71.21 3.715 ;
      RECT 1.06 3.52 3.425 3.8 ;
      RECT 18.1 3.52 20.5 3.8 ;
      RECT 27.26 3.52 28.54 3.8 ;
      RECT 89.54 3.52 90.82 3.8 ;
      RECT 97.58 3.52 99.98 3.8 ;
      RECT 114.655 3.52 117.02 3.8 ;
      RECT 2.815 3.8 3.425 3.805 ;
      RECT 9.74 3.8 9.94 3.805 ;
      RECT 14.54 3.515 15.15 3.805 ;
      RECT 20.3 3.8 20.5 3.805 ;
      RECT 27.26 3.8 27.46 3.805 ;
      RECT 32 3.515 32.61 3.805 ;
      RECT 85.47 3.515 86.08 3.805 ;
      RECT 90.62 3.8 90.82 3.805 ;
      RECT 97.58 3.8 97.78 3.805 ;
      RECT 102.93 3.515 103.54 3.805 ;
      RECT 108.14 3.8 108.34 3.805 ;
      RECT 114.655 3.8 115.265 3.805 ;
      RECT 31.675 4.015 39.075 4.5 ;
      RECT 41.9 1.75 42.5 4.5 ;
      RECT 75.58 1.75 76.18 4.5 ;
      RECT 79.005 4.015 86.405 4.5 ;
      RECT 8.475 4.015 10.325 4.625 ;
      RECT 11.825 3.715 12.175 4.625 ;
      RECT 25.875 4.015 27.725 4.625 ;
      RECT 90.355 4.015 92.205 4.625 ;
      RECT 105.905 3.295 106.255 4.625 ;
      RECT 107.755 4.015 109.605 4.625 ;
      RECT 8.475 4.625 12.175 4.975 ;
      RECT 105.905 4.625 109.605 4.975 ;
      RECT 31.675 4.5 42.5 5.1 ;
      RECT 75.58 4.5 86.405 5.1 ;
      RECT 24.825 4.625 27.725 5.375 ;
      RECT 90.355 4.625 93.255 5.375 ;
      RECT 31.675 5.1 39.075 5.4 ;
      RECT 79.005 5.1 86.405 5.4 ;
      RECT 2.675 4.015 4.525 5.57 ;
      RECT 8.475 4.975 10.325 5.57 ;
      RECT 14.275 4.015 16.125 5.57 ;
      RECT 20.075 4.015 21.925 5.57 ;
      RECT 25.875 5.375 27.725 5.57 ;
      RECT 31.675 5.4 32.1 5.57 ;
      RECT 32.7 5.4 39.075 5.57 ;
      RECT 79.005 5.4 85.38 5.57 ;
      RECT 85.98 5.4 86.405 5.57 ;
      RECT 90.355 5.375 92.205 5.57 ;
      RECT 96.155 4.015 98.005 5.57 ;
      RECT 101.955 4.015 103.805 5.57 ;
      RECT 107.755 4.975 109.605 5.57 ;
      RECT 113.555 4.015 115.405 5.57 ;
      RECT 3.93 5.57 4.23 5.78 ;
      RECT 113.65 5.57 113.95 5.78 ;
      RECT 3.93 5.78 9.085 5.785 ;
      RECT 30.6 3.3 31.2 5.785 ;
      RECT 86.88 3.3 87.48 5.785 ;
      RECT 108.995 5.78 113.95 5.785 ;
      RECT 56.2 1.715 57.4 5.8 ;
      RECT 2.815 5.785 3.425 5.93 ;
      RECT 114.655 5.785 115.265 5.93 ;
      RECT 3.93 5.785 9.39 6.075 ;
      RECT 30.39 5.785 31.41 6.075 ;
      RECT 86.67 5.785 87.69 6.075 ;
      RECT 108.69 5.785 113.95 6.075 ;
      RECT 3.93 6.075 9.085 6.08 ;
      RECT 108.995 6.075 113.95 6.08 ;
      RECT 20.215 5.83 21.735 6.125 ;
      RECT 24.825 5.375 25.575 6.125 ;
      RECT 92.505 5.375 93.255 6.125 ;
      RECT 96.345 5.83 97.865 6.125 ;
      RECT 20.215 6.125 25.575 6.5 ;
      RECT 92.505 6.125 97.865 6.5 ;
      RECT 14.445 5.83 15.965 6.58 ;
      RECT 26.015 5.83 27.535 6.58 ;
      RECT 90.545 5.83 92.065 6.58 ;
      RECT 102.115 5.83 103.635 6.58 ;
      RECT 20.975 6.5 25.575 6.875 ;
      RECT 92.505 6.5 97.105 6.875 ;
      RECT 50.215 1.2 51.815 7.2 ;
      RECT 56.45 6.795 56.65 7.2 ;
      RECT 46.215 2.1 47.815 7.76 ;
      RECT 18.1 3.8 18.38 7.77 ;
      RECT 99.7 3.8 99.98 7.77 ;
      RECT 18.14 7.77 18.34 7.915 ;
      RECT 99.74 7.77 99.94 7.915 ;
      RECT 50.215 7.2 56.65 8 ;
      RECT 28.26 3.8 28.54 8.19 ;
      RECT 89.54 3.8 89.82 8.19 ;
      RECT 56.45 8 56.65 8.315 ;
      RECT 28.3 8.19 28.5 8.335 ;
      RECT 89.58 8.19 89.78 8.335 ;
      RECT 44.12 5.53 44.92 8.45 ;
      RECT 74.76 5.53 75.56 8.45 ;
      RECT 50.215 8 51.815 8.66 ;
      RECT 1.06 3.8 1.34 9.475 ;
      RECT 2.77 5.93 3.47 9.6 ;
      RECT 33 5.83 38.9 9.6 ;
      RECT 42.06 7.7 42.86 9.6 ;
      RECT 72.7 7.7 73.5 9.6 ;
      RECT 79.18 5.83 85.08 9.6 ;
      RECT 114.32 5.93 115.32 9.6 ;
      RECT 116.22 3.8 117.02 9.6 ;
      RECT 42.16 9.6 42.77 9.805 ;
      RECT 72.8 9.6 73.41 9.805 ;
      RECT 1.055 9.475 1.345 9.975 ;
      RECT 2.975 9.6 3.265 9.975 ;
      RECT 4.895 9.475 5.185 9.975 ;
      RECT 6.815 9.475 7.105 9.975 ;
      RECT 8.735 9.475 9.025 9.975 ;
      RECT 10.655 9.475 10.945 9.975 ;
      RECT 12.575 9.475 12.865 9.975 ;
      RECT 14.495 9.475 14.785 9.975 ;
      RECT 16.415 9.475 16.705 9.975 ;
      RECT 18.335 9.475 18.625 9.975 ;
      RECT 20.255 9.475 20.545 9.975 ;
      RECT 22.175 9.475 22.465 9.975 ;
      RECT 24.095 9.475 24.385 9.975 ;
      RECT 26.015 9.475 26.305 9.975 ;
      RECT 27.935 9.475 28.225 9.975 ;
      RECT 29.855 9.475 30.145 9.975 ;
      RECT 31.775 9.475 32.065 9.975 ;
      RECT 33.695 9.6 33.985 9.975 ;
      RECT 35.615 9.6 35.905 9.975 ;
      RECT 37.535 9.6 37.825 9.975 ;
      RECT 39.455 9.475 39.745 9.975 ;
      RECT 41.375 9.475 41.665 9.975 ;
      RECT 43.295 9.475 43.585 9.975 ;
      RECT 45.215 9.475 45.505 9.975 ;
      RECT 47.135 9.475 47.425 9.975 ;
      RECT 49.055 9.475 49.345 9.975 ;
      RECT 50.975 9.475 51.265 9.975 ;
      RECT 52.895 9.475 53.185 9.975 ;
      RECT 54.815 9.475 55.105 9.975 ;
      RECT 56.735 9.475 57.025 9.975 ;
      RECT 58.655 9.475 58.945 9.975 ;
      RECT 60.575 9.475 60.865 9.975 ;
      RECT 62.495 9.475 62.785 9.975 ;
      RECT 64.415 9.475 64.705 9.975 ;
      RECT 66.335 9.475 66.625 9.975 ;
      RECT 68.255 9.475 68.545 9.975 ;
      RECT 70.175 9.475 70.465 9.975 ;
      RECT 72.095 9.475 72.385 9.975 ;
      RECT 74.015 9.475 74.305 9.975 ;
      RECT 75.935 9.475 76.225 9.975 ;
      RECT 77.855 9.475 78.145 9.975 ;
      RECT 79.775 9.6 80.065 9.975 ;
      RECT 81.695 9.6 81.985 9.975 ;
      RECT 83.615 9.6 83.905 9.975 ;
      RECT 85.535 9.475 85.825 9.975 ;
      RECT 87.455 9.475 87.745 9.975 ;
      RECT 89.375 9.475 89.665 9.975 ;
      RECT 91.295 9.475 91.585 9.975 ;
      RECT 93.215 9.475 93.505 9.975 ;
      RECT 95.135 9.475 95.425 9.975 ;
      RECT 97.055 9.475 97.345 9.975 ;
      RECT 98.975 9.475 99.265 9.975 ;
      RECT 100.895 9.475 101.185 9.975 ;
      RECT 102.815 9.475 103.105 9.975 ;
      RECT 104.735 9.475 105.025 9.975 ;
      RECT 106.655 9.475 106.945 9.975 ;
      RECT 108.575 9.475 108.865 9.975 ;
      RECT 110.495 9.475 110.785 9.975 ;
      RECT 112.415 9.475 112.705 9.975 ;
      RECT 114.335 9.6 114.625 9.975 ;
      RECT 116.255 9.6 116.545 9.975 ;
    LAYER Metal3 ;
      RECT 71.475 3.05 106.43 3.25 ;
      RECT 11.65 3.47 71.255 3.67 ;
      RECT 46.2 3.91 47.9 4.05 ;
      RECT 14.45 4.05 103.63 4.85 ;
      RECT 46.2 4.85 47.9 5.05 ;
      RECT 20.215 5.15 21.735 5.53 ;
      RECT 96.345 5.15 97.865 5.53 ;
      RECT 26.16 5.505 44.73 5.63 ;
      RECT 74.96 5.505 91.92 5.63 ;
      RECT 14.59 5.53 21.735 5.83 ;
      RECT 26.16 5.63 44.875 5.83 ;
      RECT 74.815 5.63 91.92 5.83 ;
      RECT 96.345 5.53 103.49 5.83 ;
      RECT 14.445 5.83 21.735 5.93 ;
      RECT 96.345 5.83 103.635 5.93 ;
      RECT 14.445 5.93 20.975 6.03 ;
      RECT 26.015 5.83 44.875 6.03 ;
      RECT 74.815 5.83 92.065 6.03 ;
      RECT 97.105 5.93 103.635 6.03 ;
      RECT 26.16 6.03 44.875 6.24 ;
      RECT 74.815 6.03 91.92 6.24 ;
      RECT 14.59 6.03 20.975 6.33 ;
      RECT 97.105 6.03 103.49 6.33 ;
      RECT 26.16 6.24 44.73 6.355 ;
      RECT 74.96 6.24 91.92 6.355 ;
  END
END lup_ecl_buf_x1

END LIBRARY
