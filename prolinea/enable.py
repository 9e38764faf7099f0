"""Enable settling figure"""
from .settle import enable_main

if __name__ == "__main__":
    enable_main()
