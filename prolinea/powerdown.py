"""Power-down current figure"""
from .settle import powerdown_main

if __name__ == "__main__":
    powerdown_main()
