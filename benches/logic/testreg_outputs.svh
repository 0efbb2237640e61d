// ==================================================================================================
// testreg_outputs.svh -- names of the test register's outputs, for both benches
// ==================================================================================================
// Included inside a module of benches/logic/: the outputs in one vector, bit 6 first, are
// {SDO, OPEN, FORCE, SEL_VT, SEL_VFB, SEL_VBN, SEL_VA}.
function automatic string out_name(input int k);
    case (k)
        6: return "SDO";
        5: return "OPEN";
        4: return "FORCE";
        3: return "SEL_VT";
        2: return "SEL_VFB";
        1: return "SEL_VBN";
        default: return "SEL_VA";
    endcase
endfunction
