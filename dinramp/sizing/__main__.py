import sys

from dinramp.sizing.notes import main

if __name__ == "__main__":
    sys.exit(main())
