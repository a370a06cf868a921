import sys

from lna.ctrl import main

if __name__ == "__main__":
    sys.exit(main())
