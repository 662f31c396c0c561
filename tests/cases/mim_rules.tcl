# MiM group sets on either side of the three rules of colmatch::mimcap_array.
# Each line is the rule whose name the refusal must give, or "legal", and the
# options of the call.

odd-group    {-unit 19.455 -rows 6 -columns 5 -groups {17 12 1}}
legal        {-unit 19.455 -rows 5 -columns 5 -groups {12 12 1}}
legal        {-unit 19.455 -rows 6 -columns 5 -groups {18 12}}
odd-group    {-unit 10 -rows 3 -columns 4 -groups {3 9}}

single-unit  {-unit 10 -rows 3 -columns 3 -groups {1 1 7}}
legal        {-unit 10 -rows 3 -columns 3 -groups {1 3 5}}

least-unit   {-unit 7.155 -rows 2 -columns 3 -groups {2 2 2}}
legal        {-unit 7.16 -rows 2 -columns 3 -groups {2 2 2}}
least-unit   {-unit 7.135 -rows 1 -columns 6 -groups {2 2 2}}
legal        {-unit 7.14 -rows 1 -columns 6 -groups {2 2 2}}
least-unit   {-unit 19.955 -rows 4 -columns 4 -groups {4 2 2 2 2 2 2}}
legal        {-unit 19.96 -rows 4 -columns 4 -groups {4 2 2 2 2 2 2}}
least-unit   {-unit 20 -rows 4 -columns 4 -groups {2 2 2 2 2 2 2 2}}
